Noise estimate that counts each term once
-----------------------------------------

The second cut's estimate of 19.0, 18.1 and 19.9 uVrms at typical, slow and fast was about
right in total but split wrongly. Three terms were counted wrongly:

* The CMFB capacitors had no term, on the grounds that their charge error cancels between the
  halves. It does not, because each half's summing node is released by its own switch, so each
  half freezes its own kT Ccm of charge.
* The autozero term was kT/Cc1 times the square of the noise gain and left out the inverter
  input's own capacitance (the gate capacitance, about 0.1 pF).
* The inverters' spectrum of the integration phase was weighted by 4 sin^2(pi f T), which
  doubles its white noise to stand for the autozero-phase sample. The autozero kT/C already
  holds that sample, since the inverter's channel is one of the resistances of the autozero
  loop, so it was counted twice.

The sampling term was 2 kT/Cs1 per half, both phases. The integration phase's share was also
read by the bench from the reference switches' spectrum, but was not added.

The bench now counts the following (``benches/noise.py``):

======================================  ================  ======================================================================================
Printed figure                          Phase frozen in   What it holds, per half
======================================  ================  ======================================================================================
``cs1_sampling_uvrms``                  sampling          kT/Cs1
``cmfb_reset_sampling_uvrms``           sampling          kT (Ccm + Cp)/Cs1^2
``autozero_sampling_uvrms``             sampling          autozero switch and autozero-phase inverter, below
``refresh_sampling_uvrms``              end of sampling   booster refresh kT/C through the measured trip-point sensitivity, times g
``inverter_integration_uvrms``          integration       inverters' white noise once from 1/(2 pi T), their flicker weighted by 4 sin^2(pi f T)
``reference_switch_integration_uvrms``  integration       reference switches' spectrum from 1/(2 pi T)
``network_integration_uvrms``           integration       every other device of the network, as before
``int2_both_phases_uvrms``              both, int2's own  int2's kT/C terms with its CMFB reset, shaped by int1
======================================  ================  ======================================================================================

The summing node and the inverter input are released together when p1a falls. Their frozen
charges then have kT times their capacitance matrix as covariance: kT (S + Cc1) on the summing
node, kT (Cc1 + Cg) on the inverter input and -kT Cc1 between them, with S = Cs1 + Ccm + Cp. In
the integration phase the loop returns the inverter input to its trip point, so the state takes
the summing node's charge plus (1 + S/Cc1) times the inverter input's. Referred to the input,
that is kT (S + S^2/Cc1 + Cg (1 + S/Cc1)^2)/Cs1^2 per half. S gives the sampling and CMFB
terms, and the rest is the autozero term. The noise gain is g = S/Cs1. Cg is read by the deck
at the operating point as the input devices' cgg with their overlaps, the autozero switch's
junction and overlap and the bench's 2 fF on ``gp``. Cp is the precharge switch's junction and
overlap and the bench's 2 fF on ``xp``. T is 253 ns, from the autozero sample to the end of the
integration phase.

The treatment as kT times the capacitance matrix holds exactly when the autozero loop's noise is
that of its resistances. The inverter's channel noise in unity feedback gives gamma kT/C on its
own, so the term is right for gamma near 1. No periodic noise analysis of the autozero phase
was run.

The corrected estimate of today's circuit is given below beside the old one (schematic,
``signoff sim signoff/barim.toml noise --corner CORNER --samples 0 -j 1``). The old figures
come from commit 04327f9, run folders ``build/h2_base_noise_typical``, ``_slow`` and ``_fast``.
The new ones come from commit a1c506a, run folders ``build/h2_a1c506a_noise_typical``,
``_slow`` and ``_fast``. Every figure is in uVrms at 85 C.

=====================================================  =========  =========  =========
Term                                                   typical    slow       fast
=====================================================  =========  =========  =========
old: sampling, 2 kT/Cs1 per half                       7.22       6.89       7.61
old: inverter, white noise doubled                     10.42      9.52       11.40
old: autozero, g^2 kT/Cc1, g = 2.0                     10.22      9.75       10.76
old: refresh                                           8.73       8.69       8.44
old: network                                           4.21       4.06       4.44
old: int2                                              1.13       1.07       1.19
old: reference switches, printed and not added         2.10       1.85       1.98
**old total**                                          **18.98**  **18.06**  **19.90**
new: Cs1, sampling phase                               5.11       4.87       5.38
new: CMFB reset, sampling phase                        5.12       4.88       5.39
new: autozero switch and autozero-phase inverter       10.98      10.35      11.72
new: booster refresh, end of the sampling phase        8.75       8.70       8.46
new: inverters, integration phase                      7.93       7.22       8.67
new: reference switches, integration phase             2.10       1.85       1.98
new: rest of the network, integration phase            4.21       4.06       4.44
new: int2, both phases                                 1.17       1.12       1.23
**new total**                                          **18.32**  **17.43**  **19.16**
=====================================================  =========  =========  =========

The deck read g = 2.004, Cg = 0.102, 0.092 and 0.110 pF and Cp = 0.006 pF at typical, slow and
fast. At typical the inverter term of 7.93 uVrms is 6.62 uVrms of white noise and 4.36 uVrms of
flicker that autozeroing leaves. The corrected total is 0.7 uVrms below the old one at every
corner, and the row still misses.

Noise of the budget circuit
---------------------------

int1 was sized as the noise budget gives it in a copy of the project outside the repository,
where no cell change is kept. Cs1 is 20 units (3.03 pF at typical), Ci1 100 units, every CMFB
capacitor 5 units as now, Cc1 40 units (6.07 pF) and the autozero switch 8 um wide instead of 2 um,
so that its time constant stays what it is now. The level shift and the flying capacitor in
``booster_n`` and ``booster_p`` were tripled to 0.6 pF (19.95 um square) and 0.3 pF (14.08 um
square). These cells are shared, so int2's boosters were tripled as well. The noise deck of
commit a1c506a was used with its unit lists lengthened to 20, 100 and 40 (schematic, ``signoff
sim signoff/barim.toml noise --corner CORNER --samples 0 -j 1`` in the copy, run folders
``budget_noise_typical``, ``_slow`` and ``_fast`` under ``/work/h2scratch/budget/build``).

=====================================================  =========  =========  =========
Term (uVrms at 85 C)                                   typical    slow       fast
=====================================================  =========  =========  =========
Cs1, sampling phase                                    3.61       3.45       3.81
CMFB reset, sampling phase                             2.56       2.44       2.70
autozero switch and autozero-phase inverter            4.02       3.80       4.27
booster refresh, end of the sampling phase             3.79       3.77       3.66
inverters, integration phase, flicker after autozero   5.14       4.73       5.57
reference switches, integration phase                  1.71       1.57       1.59
rest of the network, integration phase                 2.22       2.15       2.35
int2, both phases                                      1.17       1.12       1.23
**total**                                              **9.26**   **8.78**   **9.69**
=====================================================  =========  =========  =========

The noise gain is 1.502 and Cg is 0.108 pF at typical. At typical the inverter term is 4.17 uVrms
of white noise and 3.00 uVrms of flicker. Only the schematic was run. The extracted
summing-node wiring raises g (about 0.2 pF, so about 1.55), which raises every term that scales
with g.

Settling of the budget circuit
------------------------------

``int1_settle`` at slow on the same copy read 1247.6 ns against the 220 ns limit (run folder
``/work/h2scratch/budget/build/budget_settle_slow``). The same bench on today's circuit read
185.1 ns (commit 04327f9, ``build/h2_base_settle_slow``). In the copy the droop of ``vddi`` after
the step is 8.08 mV against 4.17 mV, and ``vddi`` takes 1796 ns to recover against 1217 ns. The
differential output leaves its band last at 1248 ns after the step, so the tail is the recovery
of the unregulated ``vddi`` (R22), now with twice the charge drawn. The sizes of the budget need
the regulated pair supply and more pair current before their settling can be judged.

At typical and fast the floor holds ``vddi`` and the row is met:

==========  ==================  ==================  =====================  =====================
Corner      today (ns)          budget copy (ns)    droop today (mV)       droop copy (mV)
==========  ==================  ==================  =====================  =====================
typical     99.3                115.9               2.40                   4.96
slow        185.1               1247.6              4.17                   8.08
fast        55.8                67.3                1.69                   3.58
==========  ==================  ==================  =====================  =====================

The typical and fast figures of today's circuit come from commit d5311dc (``build/h2_base_settle_tf``),
those of the copy from ``/work/h2scratch/budget/build/budget_settle_tf``, both with
``signoff sim signoff/barim.toml int1_settle --corner typical,fast --samples 0 -j 1``.

``modulator_dc`` at typical on the copy read a density of 0.75 and 126.1 uW
(``signoff sim signoff/barim.toml modulator_dc --corner typical --samples 0 -j 1``, run folder
``/work/h2scratch/budget/build/budget_modulator_dc_typical``), against 125.4 uW for today's
circuit in the clean-clone sign-off run of e33a1b3. The copy keeps today's inverters and
floor, and the pair current was not read. The power that the
regulated supply and the larger pair current of the settling budget will cost is not known
from this run.

Input common mode
-----------------

``make input-cm`` runs ``benches/modulator_cm.sp``, which is ``modulator_dc`` with the
half-scale input (0.25 V differential) placed about the input common mode ``incm``, at typical
with ``incm`` at 0.40 and 0.50 V (``benches/input_cm.toml``). ``benches/input_cm.py`` reads the
density as ``modulator_dc`` does and each integrator's output common mode at the end of its own
integration phase (int1 on p2, int2 on p1), averaged over the same 128 clocks. Today's circuit
gave the following (schematic, commit 0508f7e, run folder ``build/input_cm``, about 13 minutes of
one core a run):

================  ========  ========  ========
Input CM          density   cm1 (V)   cm2 (V)
================  ========  ========  ========
0.40 V            0.75      0.4263    0.4837
0.50 V            0.75      0.5255    0.4835
================  ========  ========  ========

int1's output common mode moves by 0.99 times the input common mode, and int2's by less than
1 mV. The density holds at both ends.
