barim design
============

barim samples the input on p1 and integrates it on p2 in int1, while int2 samples int1's
output on p2 and integrates it on p1. The comparator decides at the fall of p1a, and the bit
drives int1's reference switches on p2 and charges int2's DAC capacitor on p2, which is dumped
on p1. The state equations are x1[n+1] = x1[n] + k1 (u[n] - v[n]) and
x2[n+1] = x2[n] + a2 x1[n+1] - b2 v[n], with v = sign(x2) and a2 k1 = b2.

Loop coefficients
-----------------

``design/loop.py`` runs the state equations for a -6 dBFS sine and for DC inputs up to half
scale, and takes each coefficient as the largest unit-capacitor ratio (1/n) that keeps its
integrator within 0.12 V per side, which is the 0.15 V swing less 20% margin. It gives
k1 = 0.2, a2 = 0.5 and b2 = 0.1, with 0.111 V per side on x1 and 0.102 V on x2, and a density
of exactly 0.75 at half scale.

.. image:: plots/loop_coefficients.png

The capacitors follow from these ratios:

============  ========  ========================================
Capacitor     Value     Basis
============  ========  ========================================
Cs1           1.52 pF   kT/C at 85 C (5.1 uVrms in band), ten units
Ci1           7.6 pF    Cs1 / k1, fifty units
Ccm (int1)    1.52 pF   common mode settles in 16 clocks, ten units
Cs2           0.5 pF    a third of Cs1
Ci2           1.0 pF    Cs2 / a2
Cd2           0.1 pF    b2 Ci2
============  ========  ========================================

int1's capacitors are built from one 0.152 pF ``cap_cmim`` unit, as ``doc/layout.rst``
describes.

Pair supply headroom
--------------------

Each integrator's inverter pair runs from its own supply ``vddi``, which is built from the parts
below. int2 holds the same parts at a third of int1's size, except where the table says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Part
     - Devices in int1
     - Function
   * - Input devices
     - NMOS 8 um by 0.13 um, PMOS 20 um by 0.5 um
     - Lengths chosen per side from the headroom table (int2: 2.7 um and 6.7 um)
   * - Cascodes
     - 32 um by 0.13 um, both types
     - Wide, so their VDsat stays near 4 UT at the fast floor current (int2: 10.7 um)
   * - Feed
     - ``xfeed`` 120 um by 1 um
     - 12 uA mirrored from ``vbn`` through a weak-inversion diode, under 0.1 V of drop at slow (int2: 7 uA)
   * - Replica inverter
     - ``xrep_n`` 1 um, ``xrep_p`` 2.5 um
     - An eighth of one inverter (int2: a quarter), input tied to output, so ``trip`` is the pair's trip point
   * - NMOS drain target
     - ``xtn_source``, ``xtn_bottom``, ``xtn_top``
     - A replica NMOS at the input density, held at 93% of its saturated current by a device 13 times wider above it. Its drain is ``vtn``.
   * - PMOS drain target
     - ``xtp_sink``, ``xtp_bottom``, ``xtp_top``
     - The same from ``vddi``. Its drain is ``vtp``.
   * - Booster bias
     - ``xbb_*``, ``xgn_*``, ``xgp_*``
     - Booster currents of a twelfth of one inverter's current, mirrored from the replica, and ``vgn``, ``vgp`` from copies of the booster amplifiers (int2's PMOS boosters: a twenty-fourth)
   * - Floor regulator
     - ``xfloor_*``, ``xerr_*``, ``xpass*``
     - Holds ``vddi`` at 0.90 V where the feed alone would leave it lower
   * - Decoupling
     - ``xdecap``, 200 pF of MOS gate
     - The floor loop's dominant pole (int2: a third)

The feed sets the pair current wherever it can, so at the slow corner each int1 inverter draws
about 4 uA and ``vddi`` sits near 0.95 V. At the typical and fast corners the pair would need
less than the floor at the fed current, and the regulator supplies the rest. The regulator
compares 70/90 of ``vddi``, taken from a ``rhigh`` divider, with ``refp`` in an NMOS pair. The
reference side's current, less a fixed third of the tail, flows in a PMOS diode whose mirror is
the pass device, so the pass device is off until ``vddi`` comes within about one n UT of the
floor. The floor is a ratio of ``refp`` and nothing that carries the pair's current reaches it,
so the floor does not move with the pair current.

The replica carries a fixed fraction of the pair's current at every corner because it sees the
same ``vddi``. Each drain-target generator pushes the replica current into a replica input
device whose gate is raised by a wider device stacked above it, so the input-sized device
conducts a fixed 93% of its saturated current. Its drain voltage is then about 2.7 UT in weak
inversion and follows the input devices' VDsat as the current grows. The booster currents come
from the same replica, so each booster keeps its bandwidth ratio to the main loop.

The PMOS input devices keep their n-well at ``vddi``. The headroom table below closes on the
PMOS side without a well bias, so none is built.

Headroom
~~~~~~~~

The output common mode is the autozeroed trip point, the NMOS input's own VGS. The low half of
the 0.3 Vpp swing must therefore fit above ``vtn`` and the NMOS cascode's VDsat, and the high
half below ``vtp`` and the PMOS cascode's VDsat, each side on its own. ``design/headroom.py``
makes this check from the device tables at the four crossings, with the drain target and VDsat
taken from the EKV interpolation of each table's gm/ID. Run ``make headroom`` to remake it.

.. include:: headroom.rst

The table is an estimate. At the fast corner the transistor benches show less room than it
does: ``vtn`` is 0.168 V rather than 0.112 V, and each stacked device of int1 sits within
50 mV of its model VDsat at the step ends, as ``int1_gain`` prints.

Results
~~~~~~~

These are schematic figures from the clean-clone sign-off run of commit 80404a5 (README).
int1's schematic has no estimated wire loads since it was drawn. The block benches start from a
discharged supply ramp and hold 16 to 32 clocks before they measure. ``int1_gain`` clocks int1
through the phase generator, stretches the integration phase of each read clock by 0.5 us and
reads each gate against its own autozero, and ``int2_gain`` stretches each read clock by 4 us
and reads against a centre clock (``doc/design_notes.rst``). The int1_gain runs of commit
1079f77, whose reading bounds a gate change that it cannot resolve, read the same
``int1_gain`` figures, with every step end resolved.

=====================================  =========  =========  =========  ===============
Figure                                 typical    slow       fast       Limit
=====================================  =========  =========  =========  ===============
``int1_gain.min_db``                   67.5 dB    74.0 dB    62.2 dB    at least 60 dB
``int1_settle.t_ns``                   99.3 ns    185.2 ns   55.8 ns    at most 220 ns
``int2_gain.min_db``                   68.1 dB    74.1 dB    62.1 dB    at least 60 dB
``stability.main_pm_deg``              72.2 deg   63.1 deg   67.8 deg   at least 60 deg
``stability.booster_pm_deg``           58.1 deg   60.1 deg   50.1 deg   at least 45 deg
``stability.regulator_pm_deg``         72.2 deg   72.2 deg   72.2 deg   at least 60 deg
=====================================  =========  =========  =========  ===============

The slow corner is set by int1's 12 uA feed, which holds about 4 uA in each inverter there;
with 10 uA int1 read 56.6 dB and 220.7 ns at slow. ``vddi`` at slow still recovers from its
step droop over about 1 us, which the settling row does not see in the nominal run but the
mismatch runs do (``signoff/pending``). Both integrators' sampling-phase loops are kicked at
their outputs and read at their inputs, and their PMOS boosters are read against their own
``vddi`` (``doc/design_notes.rst``). A regulator margin of 72.2 deg is the bench's floor
reading, an overshoot under 0.5%.

Loop stability
--------------

Each integrator holds two kinds of feedback loop: the main loop of each inverter, closed
through Ci in the integration phase and through the autozero switch in the sampling phase,
and the four booster loops that regulate the cascode sources (``dn`` and ``dp``). The
``stability`` bench (``benches/stability.sp``) shows them in the clocked circuit itself,
so each loop is judged at the operating point that the running integrators really have,
with every switch, refresh capacitor and held charge in place. No DC operating point of a
switched network is needed.

The bench runs int1 loaded by int2, and int2 loaded by the comparator, with the state held
near the middle of both swings. From the fifth clock on, each phase carries one small
current step into one loop's own node, held for 125 ns and removed before the advanced
phase falls:

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - Loop
     - Node kicked
     - Step
   * - main, integration phase
     - both outputs, opposite signs, then the same
     - 0.3 uA, int2 0.1 uA
   * - main, sampling phase
     - both outputs, opposite signs
     - 1 uA, int2 1 uA
   * - NMOS booster, both phases
     - ``dn`` of the P half's inverter
     - 0.3 uA, int2 0.15 uA
   * - PMOS booster, both phases
     - ``dp`` of the P half's inverter
     - 0.3 uA, int2 0.15 uA
   * - floor regulator
     - ``vddi`` of each integrator, held
     - 2 uA, int2 0.7 uA

Each response is read on the node that was kicked, except in the sampling phase, where both
integrators are kicked at their outputs and read at their inverter inputs. The autozero switch
and Cc make the input a plain low-pass of the output, so that reading carries the loop's two
poles and no zero. The PMOS boosters are read as ``dp`` less ``vddi``, since their amplifier
and drain target ride on ``vddi``, and the one-sided kick moves ``vddi`` for microseconds
through the floor loop.

Before the regulator kicks, both runs sink 16 uA from int1's ``vddi`` and 8.5 uA from int2's.
This puts ``vddi`` on its floor at every corner, so the floor loop is closed even at slow,
where the feed alone holds ``vddi`` above the floor. Each regulator kick is held to the end of
the run and is read over 800 ns rather than 120 ns, because the loop's dominant pole is the
decoupling on ``vddi``. The bench prints the worst of the two as ``regulator_pm_deg``.

The deck runs the whole transient twice, once with every step at zero and once with the
steps, and the difference of the two runs is each loop's own response, free of the
switching transients underneath. ``benches/ringing.py`` reads each response over 120 ns.
It takes the final value from the last fifth of the window, the first swing as the largest
distance from it, and the overshoot as the largest distance on the other side after that
swing. Their ratio gives the damping ratio and the phase margin of the two-pole loop that
rings the same way. Below an overshoot of 0.5% the margin is printed as 72 degrees, which
means "at least 72". A response that still moves by more than 2% of its first swing in the
last fifth of its window is not judged, and the worst figure of its group is then not
printed, so its row fails as not measured.
This is an estimate, not a loop-gain measurement. It cannot tell a loop with a real third
pole from a two-pole loop of the same ringing.

Power-on preset
---------------

Every capacitor starts discharged, while Ci1's steady common-mode voltage is ``vcm`` less the
trip point, so int1's output common mode starts about 0.28 V from its operating value. The
capacitive common-mode feedback removes Ci1/(Ci1+Ccm) = 0.83 of that a clock, which would take
about 21 clocks. The power-on block (``cells/por.spice``) asserts ``preset`` in each of the
first five sampling phases, and while it is asserted a 1/0.5 um NMOS on each side of int1
connects Ci1's output plate to the autozeroed inverter output (``fp`` to ``x1p``, ``fn`` to
``x1n``). Ci1 then charges to its steady common-mode voltage, and its differential charge to
zero.

The block counts clocks rather than time, so it works for any supply ramp that ends before the
clock starts. A 100 fF bucket is filled to ``vdd`` on ``p2`` and shared with a 1.05 pF timer
on ``p1``, and a long-channel inverter trips once the timer passes about 0.45 ``vdd``. The
timer is not re-armed by a short supply dip, so after one the loop recovers without the preset,
in about 21 clocks. The int1 block benches tie ``preset`` low.
