Design notes
============

Each entry is a failure met while the first transistor cut was built, with its cause and
its fix.

Floor clamp level
-----------------

The headroom table (``doc/headroom.rst``) showed the 0.78 V floor clamp 14 mV short of the
0.794 V that a 0.3 Vpp swing needs at 85 C with 4 UT at each regulated drain. The cause is the
upper end of the 3 to 4 UT range taken for the regulated drains. A 0.80 V clamp closes every
row of the table. The clamp in ``cells/int1.spice`` is set from ``refp`` through a replica and
an 80 mV offset, and its level at fast has not yet been checked against the table.

Mid-rail switches at the slow corner
------------------------------------

The on-resistance table (``design/tables/switch_resistance.csv``) gives 167 kOhm for a
1 um transmission gate of minimum length at 0.54 V at ss, -40 C, 1.08 V, because both devices
sit at their threshold there. At L = 0.5 um the worst case falls to 26.7 kOhm, since the
threshold drops with length in this process. Switches on mid-rail nodes (the autozero switch,
the integrating-capacitor switch and int2's x1 switch) therefore need longer and wider devices
than the reference switches. This has not been checked at slow in the benches yet.

Pair current at the slow corner
-------------------------------

The headroom table for the drawn input devices (14 um, 0.13 um) shows that they need 1.01 V
of pair supply at 6 uA at ss, -40 C, while the feed leaves 0.93 V, so the pair draws about
1.6 uA. The cause is the minimum length, whose threshold is 0.1 to 0.16 V higher than at
0.5 um in this process (reverse short-channel effect). The fix, a longer input device or the
n-well bias fallback, is not made yet.

Stability bench
---------------

The first stability bench was a Python program that flattened the netlist, cut each loop
and held every stored charge with inductors for an AC analysis. It stopped in its first
transient at every corner. It is replaced by a plain deck that kicks each loop in the
running transient (``doc/design.rst``, Loop stability).

The first kicks were 1 V steps through small capacitors into the summing nodes and the
booster gates. They made the watched node jump at once, and that forced jump was read as
the first swing. For int2's NMOS booster the ratio of the overshoot to that jump gave
22 degrees while the next pair of extrema gave about 60 degrees, so the figure depended on
the reading rather than on the loop. The kicks are now current steps into each loop's own
node, which move the node without a jump, and the reading is the plain overshoot ratio.
A second reading, the next swing over the overshoot, was tried and dropped, because at
slow a slower second mode of int2's NMOS booster made that ratio exceed one and read as
0 degrees although the response settles.

int2 gain bench start
---------------------

The first int2_gain deck measured at clocks 7 and 10, as int1_gain does, and read 58.8 dB at
typical. Each booster's level-shift capacitor starts about 190 mV from its refresh level
and the flying capacitor closes only a third of that error per refresh, so ``dn`` still
moved 2 mV per clock at clock 10 and the quiet clock's gate offset differed from the step
clocks' by 20 to 40 uV, against a gate change of about 130 uV at 60 dB. The deck now holds
the state for 14 clocks before its quiet clock, after which the offset is steady within
3 uV, and reads 60.56 dB. A rerun at reltol 1e-7 and vntol 1e-10 gave 60.546 dB.
int1_gain uses the same booster cell and still measures at clocks 7 and 10; whether its
figure moves with a longer hold has not been checked.

Decision bench at slow
----------------------

Once the decision bench had rows of its own, it was run at slow and stopped before its
first time point: gmin and source stepping failed, and ngspice's transient start gave
"timestep too small" on ``clk``. The phase generator's and the comparator's latches have no
single DC operating point. The bench now ramps the supply over its first clock, which is
not checked, and reads its thresholds from the final supply. Typical and fast give the same
figures as before (gap 7.79 ns and 5.92 ns). At slow the bench then ran and showed a real
miss: 4 of its 20 hold checks read the wrong level and ``d`` followed ``p1a`` by 19.4 ns.

Comparator at slow
------------------

The four misses were the checks at the rise of ``p2`` in the four clocks at a 0.6 V input
common mode. Each decision was right but late, because ``p2`` rises 18.7 ns after ``p1a``
falls at slow and ``d`` came at 19.4 ns. The 4/0.13 um PMOS input pair gets about 0.47 V of
gate drive from 1.08 V at -40 C against a threshold near 0.53 V, so it works in weak
inversion and carries the whole regeneration on a small current. A scratch bench of the
comparator alone gave 3.9 ns at 16 um, 3.0 ns at 32 um and 2.9 ns at 48 um for 0.26 um
inputs, where the threshold is lower. The input pair is now 16/0.26 um with an 8 um tail,
which keeps the input capacitance near 37 fF per side. The decision bench, which now also
visits a 0.25 V common mode, reads 3.87 ns at slow, 0.86 ns at typical and 0.51 ns at fast,
with no wrong level and no d/db overlap. The 3.87 ns at slow is above the architecture's
3 ns budget for a 1 mV decision but well inside the 18.7 ns before ``p2`` rises. A
double-tail comparator that decided in 1.8 ns was also built and set aside, because the
specification names a StrongARM latch.
