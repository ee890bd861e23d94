Bench run time
==============

The integrator benches (``int1_gain``, ``int1_settle`` and ``int2_gain``) ramp the supply from
a discharged start and hold the state for 32 clocks before they measure, and the whole-modulator
decks run about 150 clocks of the modulator on transistors. Almost all of their time is spent
loading the PSP devices, so a run costs in proportion to its Newton iterations. This document
describes how the decks keep that count down and records every setting that was tried.

Tolerance stages in the integrator benches
------------------------------------------

The hold only has to bring the booster level shifts, Ci and ``vddi`` to their settled levels,
so it does not need the reltol of 1e-6 that the measured clocks need (finding R8). Each bench
therefore runs one transient in stages of tolerance:

===============  ================================  ================================
Bench            Hold                              Measured clocks
===============  ================================  ================================
``int1_gain``    reltol 1e-4 to 3 us,              reltol 1e-6, vntol 1 nV,
                 1e-5 with trtol 70 to 5 us        trtol 700 from 5 us (clock 10)
``int2_gain``    reltol 1e-4 to 10 us,             reltol 1e-6, vntol 1 nV
                 1e-5 to 14 us                     from 14 us (clock 28)
``int1_settle``  reltol 1e-4 to 16 us              reltol 1e-6, vntol 1 nV
                                                   from 16 us (clock 32)
===============  ================================  ================================

The step is limited to 1 ns in ``int2_gain`` and ``int1_settle``. ``int1_gain``, which is
clocked by the phase generator and holds 16 clocks, lets it grow to 5 ns between edges, and its
later stages keep the truncation tolerance of the first through ``trtol`` (section "int1_gain
with the phase generator" below). The results below are those of the earlier ``int1_gain``
deck.

The transient is started by ``run`` from the deck's ``.tran`` line. ``stop when time > T``
pauses it, ``option`` sets the new tolerance, ``delete all`` removes the stop, and ``resume``
goes on. ngspice-45 applies an option given during such a pause only to a run that was started
from the ``.tran`` line. A run started by the ``tran`` command keeps the tolerance that it
started with, and ngspice says nothing. This was checked on a small deck (a sine source
driving 1 kOhm, 1 nF and a diode, 20 us, at most 10 us a step, paused at 10 us), by counting
the time points after the pause:

=============================  ===========================  ===============================
Run started by                 reltol 1e-2 kept at pause    reltol 1e-6 given at pause
=============================  ===========================  ===============================
``tran`` command               15 points                    15 points
``.tran`` line and ``run``     15 points                    1310 points
=============================  ===========================  ===============================

A run at reltol 1e-6 from the start takes 1324 points over the same 10 us. ``delete all`` also
clears the list of saved vectors, but the run that is already going keeps writing them.

Each tighter stage lasts at least eight clocks. A single change from 1e-4 straight to 1e-6
two clocks before the quiet clock left the gain figures within 0.07 dB at slow, but moved
single step ends by up to 0.19 dB at typical and 0.17 dB at fast. The two halves moved in
opposite directions, as an error in the quiet clock's gate offset would move them. The looser
stage leaves small errors in the held charges, which are still drifting at clock 30 (in a run
at reltol 1e-4 at slow, Ci1's charge still moved by 0.26 mV a clock there and int2's level
shift by 73 uV a clock), and eight clocks at the tighter tolerance let those errors decay
(table under "Attempts").

Results
-------

You can repeat each run with ``signoff sim signoff/barim.toml BENCH --corner CORNER --samples 0
-j 1 --out build/cost/after/BENCH_CORNER`` (the runs before the change are under
``build/cost/base``). The times are user CPU time of the whole command, and the iteration counts
come from ``rusage all`` in copies of the decks that signoff wrote.

=================  =======  ==========  ==========  ================  ================
Bench              Corner   CPU before  CPU after   Figure before     Figure after
=================  =======  ==========  ==========  ================  ================
``int1_gain``      slow     168.4 s     130.8 s     61.306 dB         61.309 dB
``int1_gain``      typical  169.9 s     132.5 s     66.641 dB         66.655 dB
``int1_gain``      fast     179.5 s     120.3 s     61.717 dB         61.712 dB
``int1_settle``    slow     153.5 s     85.7 s      185.05 ns         185.09 ns
``int1_settle``    typical  156.3 s     87.4 s      99.28 ns          99.34 ns
``int1_settle``    fast     160.3 s     82.5 s      55.81 ns          55.83 ns
``int2_gain``      slow     112.4 s     71.3 s      69.213 dB         69.223 dB
``int2_gain``      typical  109.2 s     73.9 s      67.624 dB         67.641 dB
``int2_gain``      fast     113.7 s     78.5 s      62.031 dB         62.027 dB
=================  =======  ==========  ==========  ================  ================

At slow the Newton iterations fell from 164601 to 105220 for ``int1_gain``, from 150795 to
73871 for ``int1_settle`` and from 170382 to 105974 for ``int2_gain``. That is the fairer
measure of the saving, because the machine was shared and its load was higher during the
runs after the change. The ``int1_gain`` deck before the change took 168 s at slow in the first
run and 181 s in a later one.

Every printed figure moved by less than the acceptance bounds (0.2 dB for gains, 1 ns for
times). The largest change of any step end was 0.029 dB for ``int1_gain`` and 0.043 dB for
``int2_gain``, both on a high step end at slow, and the largest change of a time was 0.13 ns,
for the ``vddi`` recovery at slow. The saturation voltages, drain voltages, common modes and
``vddi`` readings agree within 0.1 mV.

With the measured stage at reltol 1e-7 and vntol 0.1 nV, the benches at slow read 61.300 dB
(``int1_gain``), 185.20 ns (``int1_settle``) and 69.204 dB (``int2_gain``), so R8 holds for the
staged decks.

Attempts on the integrator benches
----------------------------------

Each row is one deck copy run in ngspice on the deck that signoff wrote for the corner. "Moved"
is the largest change of a step end or of ``t_ns`` from the run before the change.

=========================================  ========  ==========  ===========  ==========
Setting                                    Run       Iterations  Moved        Taken
=========================================  ========  ==========  ===========  ==========
Deck before the change                     gain,     164601      \            \
                                           slow
1e-4 to 14 us, then 1e-6                   gain,     97993       0.06 dB      no
                                           slow
The same                                   gain,     101062      0.10 dB      no
                                           typical
1e-4 to 15 us, then 1e-6                   gain,     95537       0.19 dB      no
                                           typical
1e-4 to 14 us, 5 ns maximum step           gain,     70330       1.14 dB      no
                                           slow
1e-4 to 14 us, 2 ns maximum step           gain,     80073       0.16 dB      no
                                           slow
1e-3 to 14 us, then 1e-6                   gain,     86166       0.02 dB      no
                                           slow
1e-3 to 15 us, 2 ns maximum step           int2,     66927       0.47 dB      no
                                           fast
1e-4 to 14.5 us, 2 ns maximum step         int2,     81629       0.19 dB      no
                                           fast
1e-6 to 2 us, 1e-4 to 14.5 us, then 1e-6   int2,     111222      0.18 dB      no
                                           fast
1e-5 to 14.5 us, then 1e-6                 int2,     126956      0.014 dB     no
                                           fast
1e-4 to 10 us, then 1e-6                   gain,     122751      0.016 dB     no
                                           typical
1e-4, 1e-5 from 10 us, 1e-6 from 14 us     gain,     108619      0.024 dB     yes
                                           typical
The same with a 2 ns maximum step          gain,     87854       0.13 dB      no
                                           slow
Deck before the change                     settle,   150795      \            \
                                           slow
1e-4 to 14 us, then 1e-6                   settle,   84203       0.05 ns      no
                                           slow
1e-4 to 16 us, then 1e-6                   settle,   73871       0.04 ns      yes
                                           slow
1e-4 to 14 us, 5 ns maximum step           settle,   53450       0.87 ns      no
                                           slow
1e-4 to 16 us, 2 ns maximum step           settle,   56530       0.66 ns      no
                                           fast
1e-3 to 16 us, then 1e-6                   settle,   58648       0.05 ns      no
                                           typical
1e-3 to 16 us, 2 ns maximum step           settle,   39136       0.60 ns      no
                                           slow
=========================================  ========  ==========  ===========  ==========

A maximum step above 1 ns moved the settling time by up to 0.66 ns with 2 ns and 0.87 ns with
5 ns, and the most sensitive step end of ``int1_gain`` (79 dB at slow) by up to 1.1 dB, so the
step limit stays at 1 ns. A hold at reltol 1e-3 was cheaper still and gave the right settling
time, but it moved ``int2_gain`` at fast by 0.47 dB. The tool notes also record reltol 1e-4 as
the setting that keeps SG13G2 runs clear of "timestep too small", so no stage is looser than
1e-4.

A start nearer the settled state was not tried. With ``.ic`` values the hold could be shorter,
but Ci1, the eight level shifts of both integrators and ``vddi`` would each need a value per
corner, and the figures depend on the drift that is left at clock 30, so every corner would
have to be shown the same from two starts.

Under mismatch
--------------

``signoff sim signoff/barim.toml BENCH --corner slow --samples 2`` runs the nominal case and
the first two mismatch samples. Before and after the change they read:

=================  ============================  ============================
Bench              Before                        After
=================  ============================  ============================
``int1_gain``      61.306, 60.990, 62.667 dB     61.309, 60.984, 62.673 dB
``int1_settle``    185.05, 336.85, 166.85 ns     185.09, 334.47, 167.00 ns
=================  ============================  ============================

The first sample's settling time moved by 2.4 ns, more than the 1 ns bound, on a sample
that misses the 220 ns row by more than 100 ns either way. The staged hold is therefore not
shown within the bound for every mismatch sample, and the cause was not looked into.

Both runs were made at commit 04327f9 (``build/mm2_gain`` and ``build/mm2_settle``), side by
side on the shared machine. The time stamps of the run folders give 139 to 263 s of wall time
for each ``int1_gain`` run and 87 to 202 s for each ``int1_settle`` run. Each ngspice run held
one core, but the spread follows the load of the other jobs, so these times are no measure
of the saving. The iteration counts above are.

Gain reading against a centre clock
-----------------------------------

The gain benches now read each step end against a centre clock in integration phases that
are 4 us longer (``doc/design_notes.rst``, "Integrator gain reading"). That adds 16 us of
simulated time at the tight tolerance, and the benches cost more:

=================  =======  ==========  ==========  ==========  ==========  ==========
Bench              Corner   CPU staged  CPU short   CPU         Figure      Figure
                                        phases      stretched   staged      stretched
=================  =======  ==========  ==========  ==========  ==========  ==========
``int1_gain``      slow     130.8 s     135.1 s     194.1 s     61.309 dB   74.505 dB
``int1_gain``      typical  132.5 s     143.6 s     173.0 s     66.655 dB   66.218 dB
``int1_gain``      fast     120.3 s     150.3 s     191.0 s     61.712 dB   60.872 dB
``int2_gain``      slow     71.3 s      73.6 s      109.9 s     69.223 dB   74.051 dB
``int2_gain``      typical  73.9 s      76.6 s      96.7 s      67.641 dB   68.090 dB
``int2_gain``      fast     78.5 s      87.6 s      105.3 s     62.027 dB   62.068 dB
=================  =======  ==========  ==========  ==========  ==========  ==========

"Short phases" is the centre-clock reading in the ordinary 240 ns phases (commit 5e1eca9's
stimulus without the stretch, run folders ``build/g2_CORNER`` and ``build/i2_CORNER``), and
"stretched" is commit 5e1eca9 (``build/g3_CORNER`` and ``build/i3_CORNER``). The times are
user time of ``signoff sim`` at one corner with no samples. The figures are a new
measurement, so they are not held to the 0.2 dB bound. ``int1_settle`` at commit 9fe830a
took 92.2, 81.0 and 81.0 s and read 185.09, 99.34 and 55.83 ns, the same as the staged deck.
With int1 fed through its own 0 V source (commit ee3be6f, ``build/s4_CORNER``) it
read 185.16, 99.32 and 55.80 ns in 99.5, 113.1 and 106.2 s.

At slow with four mismatch samples (``signoff sim ... --samples 4``), the five
``int1_gain`` runs of commit 5e1eca9 took 828 s of user time in all (``build/mm4_gain``), about
166 s each, and the five ``int1_settle`` runs of commit 9fe830a took 521 s
(``build/mm4_settle``), about 104 s each.

The stretch was not shortened. At slow, 4 us leaves a ``vddi`` change of 75 uV between the
centre and the low end, and with the 0.8 us recovery a 3 us stretch would leave about three
times that. No further cut of the hold was tried, so ``int1_gain`` at slow costs about
190 s a mismatch run, against the 90 s aimed at.

int1_gain with the phase generator
----------------------------------

With int1 clocked by ``phases`` (``doc/design_notes.rst``, int1 gain bench with the phase
generator), the deck with the old stages and a 24-clock hold took 253844 Newton iterations
(75613 time points) at slow, about 17 minutes of CPU on the loaded machine, against about
105000 for the deck with ideal phases. A first run to 3 us at slow, one core, with the time
points written out, put about 200 points within 30 ns of each clock edge and about 40 in the
rest of each half period, so the phase generator's edges set the cost. At reltol 1e-6 a clock
took 2830 points, at 1e-4 about 710. In ngspice the truncation tolerance of a step is ``trtol``
times the larger of reltol times the charge or current and ``chgtol``, while the Newton
iterations converge to reltol and vntol alone. The later stages therefore keep reltol 1e-5 and
1e-6 for the readings, with ``trtol`` 70 and 700 so that their steps are those of reltol 1e-4.

Each row is one ``signoff sim signoff/barim.toml int1_gain --corner CORNER --samples 0 -j 1``
on the schematic, up to eleven side by side on the machine's eight cores. The figure is
``min_db`` at typical, slow and fast, and the iterations are ngspice's count at fast. "Before"
is the committed deck of 381d51d, whose figures come from the ``int1_gain`` runs of an
interrupted clean-clone CI run of that commit; its iterations are those of its first mismatch
sample at slow.

=========================================  ==========  ============================  =======
Setting                                    Iterations  Typical, slow, fast (dB)      Taken
=========================================  ==========  ============================  =======
Before: 24-clock hold, 1e-4 to 6 us,       253844      66.99, 73.67, 62.18           \
1e-5 to 9 us, then 1e-6
The same, trtol 70 in the last stage       180181      66.95, 73.71, 62.19           no
The same, trtol 200                        154291      67.05, 73.70, 62.18           no
The same, trtol 700                        132146      66.82, 73.70, 62.17           no
24-clock hold at chgtol 1e-13,             108039      67.04, 73.68, 62.19           no
last stage trtol 700 and chgtol 1e-14
16-clock hold at chgtol 1e-13,             68955       65.28, 73.89, 62.61           no
last stage trtol 700 (chgtol 1e-13)
One stage: reltol 1e-6, trtol 700,         82407       64.76, 73.66, 62.61           no
chgtol 1e-13
One stage: reltol 1e-6, trtol 700,         36557       67.34, timestep too small     no
chgtol 1e-12                                           at 1.5 us, 62.66
One stage: reltol 1e-6, trtol 300,         56171       67.89, timestep too small     no
chgtol 1e-12                                           at 6.8 us, 61.09
One stage: reltol 1e-6, trtol 700,         48626       67.68, 74.05, 61.94           no
chgtol 5e-13
One stage: reltol 1e-5, trtol 70,          33259       not run, timestep too small   no
chgtol 1e-12                                           at 20.8 us, 62.63
16-clock hold at chgtol 1e-12, then as     \           timestep too small at slow    no
taken                                                  at 0.15 us; stopped
16-clock hold, chgtol 1e-13 from 1 us,     83683       67.47, timestep too small     no
then as taken                                          at 1.0 us, 62.23
16-clock hold, 1e-4 to 3 us, 1e-5 with     95430       67.48, 74.01, 62.25           yes
trtol 70 to 5 us, 1e-6 with trtol 700
=========================================  ==========  ============================  =======

The "timestep too small" runs stopped on node ``ibias`` at slow, the bias cell's 1 uA input,
each time ``chgtol`` was above its default there; so no stage changes ``chgtol``. A last stage
whose charge tolerance was 7e-11 C (``trtol`` 700 with ``chgtol`` 1e-13) moved the typical
figure by up to 2.2 dB, while 7e-12 C (the default ``chgtol``) kept it within 0.17 dB, so the
readings need the default there. The setting taken differs from the one before it only in the
hold, 16 clocks instead of 24 and no stage of its own at chgtol: with 24 clocks and ``trtol``
700 the figures were within 0.17 dB of the deck before, and the shorter hold reads 0.66 dB
higher at typical, 0.34 dB at slow and 0.08 dB at fast, where the row is closest. At slow its
first mismatch sample read 72.71 dB (88222 iterations), against 72.87 dB in the interrupted
CI run. The setting costs 38% of the iterations of the deck before it, about 5 minutes of CPU
a run on the loaded machine.

Whole-modulator decks
---------------------

``modulator_dc`` now lets the step grow to 5 ns between the clock edges (``tran 1n 75u 0 5n``).
Its tolerances, its start and its window are unchanged. The settings below were run at typical
on the deck that signoff wrote, one core each, after the options tried before (recorded
in ``doc/design_notes.rst``, "Whole-modulator run time").

================================  ========  ========  ==========  ========  =============
Setting                           Accepted  Rejected  Iterations  CPU       Power
================================  ========  ========  ==========  ========  =============
Deck before the change            136775    \         \           889 s     125.441 uW
5 ns maximum step                 85221     34464     439873      711 s     125.436 uW
2 ns maximum step                 103797    34370     476261      806 s     125.449 uW
10 ns maximum step                79582     34434     431898      766 s     125.447 uW
5 ns, itl4 25                     85221     34464     439873      1030 s    125.436 uW
5 ns, KLU                         85154     34465     442105      793 s     125.480 uW
5 ns, trtol 1                     \         \         \           over      not finished
                                                                  1160 s
5 ns, trtol 20                    \         \         \           \         timestep too
                                                                            small at 7.8 us
                                                                            on ``clk``
5 ns, abstol 1e-10, chgtol 1e-13  \         \         \           \         timestep too
                                                                            small at 29.3 us
                                                                            on ``refp_pin``
================================  ========  ========  ==========  ========  =============

The density was 0.75 in every run that finished. About 34000 steps are rejected for their
truncation error at the clock edges whatever the maximum step, and they cost about a quarter
of the iterations. A larger ``itl4`` changed no count, so the rejections are not Newton
failures. KLU cut the factor and solve time from 55 s to 43 s, which the load of the shared
machine hid (the 10 ns, itl4 and KLU runs ran beside other jobs). Raising ``trtol`` or loosening
``abstol`` and ``chgtol`` from the deck's own fallback start ended in "timestep too small" at
typical, as the looser settings recorded in the design notes did from a discharged start.

With the 5 ns step, ``signoff sim signoff/barim.toml modulator_dc --corner CORNER --samples 0
-j 1`` gave the figures below (commit 04327f9, schematic, two runs at a time beside other jobs,
load average about 3). The density before the change is that of the clean-clone sign-off run of
commit e33a1b3; the power before the change was rerun at typical only (table above).

=======  ==========  ========  ========  ==============  ===============  ================
Corner   CPU after   Density   Density   Power after     ``dout_delay``   ``dout_margin``
                     before    after                     after            after
=======  ==========  ========  ========  ==============  ===============  ================
typical  876 s       0.75      0.75      125.436 uW      5.35 ns          244.65 ns
slow     876 s       0.75      0.75      39.879 uW       8.95 ns          241.05 ns
fast     907 s       0.75      0.75      321.176 uW      4.00 ns          246.00 ns
=======  ==========  ========  ========  ==============  ===============  ================

At typical ``dout_delay_ns`` and ``dout_margin_ns`` read 5.3 ns and 244.7 ns before the change,
as after it. The deck still takes more than 10 CPU-minutes at every corner on a loaded machine,
and no setting tried brings it under.

``startup`` is unchanged. Its runs took 266 s at typical, 335 s at slow and 360 s at fast
(10, 15 and 10 clocks), under the 10 minutes. A 5 ns maximum step gave the same counts in
262 s at typical and 323 s at slow, a saving too small to take a new risk on the count for.
