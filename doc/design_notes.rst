Design notes
============

Each entry is a failure met while the first transistor cut or the pair supply was built,
with its cause and its fix.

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

Whole-modulator run time
------------------------

The whole-modulator decks are too slow for CI. At typical, ``time signoff sim
signoff/barim.toml BENCH --corner typical --samples 0`` gave 23 min 4 s of user time for
``modulator_dc`` (26 min 28 s in an earlier run on the same machine) and 9 min 53 s for
``startup``, against 10 minutes for each. The figures were a density of 0.75, 38.93 uW and
16 clocks. Most of the time is device evaluation, since each Newton iteration loads the
modulator's PSP devices in 2.3 to 2.8 ms. ``tran 1n`` holds the step at 1 ns or less, and
about half of the time points fall within 25 ns after a clock edge, where the phase chain and
its drivers switch.

The options below were tried in ngspice on the deck that signoff writes, at typical unless
noted. Every run kept reltol 1e-4 and saved and wrote the same vectors as the benches.
Unless noted, each used gear and started from the supply ramp with the clock running. "Discharged" means ``uic``, so
every node starts at 0 V and no operating point is computed.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Setting
     - modulator_dc
     - startup
   * - Deck as committed (fallback start)
     - 23.1 min, 0.75, 38.93 uW
     - 9.9 min, 16 clocks
   * - Discharged, 20 ns maximum step, chgtol 1e-13, abstol 1e-10, vntol 1e-5
     - 11.0 min, 0.75, 38.99 uW
     - 4.6 min, 28 clocks
   * - The same with the clock held low for the ramp
     - timestep too small at 30.5 us
     - not run
   * - The same at slow (``signoff sim``)
     - timestep too small at 1.5 us
     - not run
   * - The same tolerances from the fallback start
     - stopped, not measured
     - 4.5 min, 28 clocks
   * - Discharged, 50 ns maximum step, chgtol 2e-13 or 3e-13
     - timestep too small at 19 us and 46 us
     - timestep too small at 5.3 us and 13 us
   * - Discharged, 50 ns maximum step, chgtol 2e-13, abstol 1e-9
     - timestep too small at 33 us
     - timestep too small at 3.7 us
   * - Discharged, 50 ns maximum step, chgtol 1e-13, trap
     - timestep too small at 9.3 us
     - not run
   * - Deck tolerances, discharged
     - not run
     - 8.7 min, no figure

Every failure stopped at ``refp_pin``, ``refn_pin`` or ``clk``, the nodes that sit behind a
source resistor. A larger ``itl4`` did not move the failure, so it is not a Newton iteration
limit, and its cause is not found. The power from the native time points differs from the
resampled figure of ``benches/measure.py`` by at most 0.08%, so the post script is not the cause of
any difference above. No faster setting is committed. The decks keep ``tran 1n`` and their
own tolerances, so ``modulator_dc`` still misses the 10-minute target and ``startup`` meets
it by seven seconds. At slow, the same decks took 24 min 21 s for ``modulator_dc`` (density
0.758, 25.28 uW) and 8 min 40 s for ``startup`` (25 clocks). The slow start-up count is set
by the common mode of both integrators, not by the booster gates.

Start of the whole-modulator decks
----------------------------------

At t = 0 the supply is 0 V while the references and the input are applied, so every device
is off and the capacitor plates that the switches hold have no DC path. Gmin stepping and
source stepping fail, and ngspice falls back to a transient operating point, which leaves
Ci's floating plates, the flying capacitors and the latch wherever that fallback ends. The
obvious fix is ``uic``, which starts every node discharged as a chip does at power-up.

For ``modulator_dc`` the density is 0.75 from both starts: 38.93 uW from the fallback start
with the deck's tolerances and 38.99 uW from the discharged start with the looser step
control above. Both starts were not run with one setting.

For ``startup`` the count depends on the start and on step control (table above), and the
cause is the measurement rather than settling. int1's booster gates (``cascode_n1`` and
``cascode_p1``) carry a ripple that follows the idle pattern at zero input. Read before each
rising edge, ``cascode_n1`` alternates between 456 and 460 mV once settled, and a break in
the idle pattern moves it up to 8 mV from its mean, which is more than the 5 mV band. The count
therefore reports the last break in the idle pattern. From the discharged start with the
deck's tolerances, a break fell within the last eight clocks, so no figure was given.
``uic`` is not committed, since it would make the start-up row fail for this reason. Reading
each of these nodes against its own final value at each clock parity, or over a pair of
clocks, would remove the idle ripple from the count. That change is not made yet.

Floor reference against the resistor corner
-------------------------------------------

The first floor reference lifted ``refp`` by 1 uA through a 220 kOhm ``rhigh`` resistor. A
transient of both integrators gave 0.93 V at typical but 0.98 V at slow, where the resistor
is at its high corner, which is above the 0.95 V that the feed gives there, so the pass device
conducted at slow. The floor is now set by a 220 kOhm over 700 kOhm divider of ``vddi``
compared with ``refp``, which leaves only the ratio of two resistors of the same kind.

int1 gain read at clock 7
-------------------------

With the new pair supply, ``int1_gain`` at typical read 66.4 dB on the low step ends and 0 dB
on the high ones. In its quiet clock both outputs fell 65 mV in the integration phase, because
the booster level shifts were still converging, so the quiet clock's gate offset did not hold
for the step clocks. The deck now holds the state for 16 clocks, as ``int2_gain`` does, and
reads 64.6 dB at typical.

Autozero switch at slow
-----------------------

At slow the trip point is about 0.5 V, and the 0.5 um by 0.13 um NMOS autozero switch, with
1.08 V on its gate, was off. At the end of the sampling phase ``gp`` stood 31 mV from ``x1p``.
The autozero switches are now 0.5 um long, whose threshold is 0.15 V lower, 2 um wide in int1
and 1 um in int2, near 5 and 10 kOhm there from the on-resistance table.

Saturation voltage in the gain benches
--------------------------------------

The gain benches read each stacked device's VDsat from the model's ``vdss`` operating-point
value. ngspice accepted the braced vector names of the other measures only in a plain
``let``, so the first version stopped with "vector vdsat_{17}_{p}_xn_in is not available"
where the name stood inside ``abs()`` or an ``if``. Each value is now copied to a plain vector
first.

Fast corner gain
----------------

At fast, with the floor at 0.90 V, ``int1_gain`` reads 54.9 to 55.5 dB. The bench shows every
stacked device within 50 mV of its ``vdss`` at the step ends, and ``vtn`` at 0.168 V where
the headroom table estimates 0.112 V. Lowering the drain targets to 90% of the saturated
current and lifting the floor to 0.92 V gave 54.9 dB, so it was undone: the cascodes gained
what the input devices lost. The booster amplifiers were then in strong inversion at the fast
corner's 5 uA booster current, so the booster cells and their bias copies were made four
times wider. That lifted the fast figure to 56.6 dB. The fast corner is still open.

Typical gain after the booster and switch change
------------------------------------------------

The same change and the longer autozero switches together took ``int1_gain`` at typical from
64.6 dB to 57.6 dB, while its four step ends read 57.6 to 73.7 dB. The two changes were not run
apart, so which one costs the gain is not known yet.

Settling at slow
----------------

``int1_settle`` at slow reads 749 ns, and 766 ns with the wider boosters. The differential output is within 0.15% after 250 ns
and then creeps over about 500 ns while ``vddi`` recovers from its 3.7 mV droop, whose time
constant is 611 ns with the regulator off, and while the booster drain nodes are still
converging from the start. This is still open.

Stability kicks too small
-------------------------

After the autozero switches and the boosters grew, the stability bench stopped at typical
with "the response at 2106.5 ns is only 97.8 uV" and at fast with 62.5 uV on int1's NMOS
booster and then 52.8 uV on int2's sampling-phase kick, below the 100 uV that ``ringing.py``
accepts. A 3 uA kick on int1's inputs was too large at slow, where its response was still
moving at the end of the window. The sampling-phase kicks are now 1 uA in both integrators
and the booster kicks 0.3 uA (int2 0.15 uA).

int2 sampling phase at fast
---------------------------

With 1 uA sampling-phase kicks at fast, int2's main loop in the sampling phase rings (7 deg
on the P half, 40 deg on the N half) and its PMOS booster reads 37 deg in the same phase. At
fast int2's inverters draw about 20 uA each through the wider autozero switch, and the booster
current follows them. This is still open.

modulator_dc at slow on the pair-supply cut
-------------------------------------------

The first sign-off run of the pair-supply cut with the resized comparator stopped
``modulator_dc`` at slow with "timestep too small" on ``clk`` at 48 us, so ``density`` had no
value there. The same deck had given 0.75 at slow with the old comparator. The bench's clock
was a behavioural source that scaled a pulse by the ramping supply. It is now a plain pulse
source of the full supply swing that starts half a period after the 2 us ramp, with the same
1 ns edges through 100 Ohm. With it the deck gives 0.75 and 34.2 uW at slow and 0.75 and
124.9 uW at typical. Its fast run, made with five other whole-modulator runs beside it, was
stopped by signoff's 30-minute limit before it finished, so the fast corner of this deck is
first judged by CI. A 2 ns clock edge also ran at slow (0.75) but was not taken, because the
port table sets 1 ns edges. The whole-modulator benches now allow 60 minutes a run, since
the sign-off run took about 25 minutes for each with eight runs sharing the machine.

Start-up from the modulator_dc start
------------------------------------

The start-up deck now starts as ``modulator_dc`` does: a 2 us supply ramp, then a plain
pulse clock half a period later. Its booster-gate nodes are the mean of the two halves, so
each half's own signal, which follows the idle pattern, no longer sets the count. The int2
bias nodes ``vgn`` and ``vtn`` are watched too. Each run takes 8 to 9 CPU-minutes (22 us).
The counts are 21 clocks at typical, 20 at slow and 22 at fast (``signoff sim
signoff/barim.toml startup --corner CORNER --samples 0``), and at every corner the last node
to settle is int1's output common mode ``cm1``. Every other node settles within 15 clocks.

The cause is the common-mode loop of int1. Ci1 floats in the sampling phase, so its common
mode charge is corrected only by sharing with Ccm in each integration phase, and the error
falls by Ci1/(Ci1 + Ccm) = 7.5/9 = 0.83 a clock (measured 0.84 at fast). From the discharged
start the error is about 0.28 V, which needs 22 clocks to reach the 5 mV band. int2's ratio is
1/1.5, so ``cm2`` settles in 8 or 9 clocks.

Attempt 1 doubled Ccm (four 1.5 pF units, a ratio of 0.71). Start-up at fast fell to 12
clocks, but int1_settle at typical rose from 102 ns to 170 ns and the noise estimate at
typical from 23.1 to 32.0 uVrms, because the autozero term scales with the summing node's
capacitance over Cs1 (16 to 24 uVrms). The change was not taken. A reset of Ci1 to the trip
point while the supply ramps would remove the start error instead, and is not built.

Noise estimate
--------------

The estimate of 23.1 uVrms at typical (limit 12) is made of the sampling kT/C of Cs1
(7.3 uVrms), the autozero kT/C of Cc1 (16.2), the inverters (10.8), the booster refresh (8.7),
the rest of the network (5.3) and smaller terms. The autozero term is kT/Cc1 referred to the
input with the gain 1 + Ccm/Cs1 = 2.

Attempt 1 made Cc1 one Cs1 unit (1.5 pF instead of 0.6 pF). The autozero term fell to
10.2 uVrms and the inverter term to 10.4, because the inverter input is a smaller share of
the summing node. The estimate is then 19.0 uVrms at typical, 19.9 at fast and 18.1 at slow
(``signoff sim signoff/barim.toml noise --corner CORNER --samples 0``, schematic), and the
deck now runs at fast, where it had stopped at its first time point on int2's hold.
int1_settle at typical went from 102 ns to 93 ns and stability at typical did not move. The
change is taken.

Attempt 2 made Cc1 3 pF. int1_settle at typical read 90 ns, but the noise deck stopped
at its first time point on int2's level-shift hold, so there is no figure. It was not taken.

Sampling and network terms alone give 8.4 uVrms, which leaves 8.6 uVrms for the inverters,
the autozero and the refresh together, where they give 17 now. Closing the row therefore
needs about twice the capacitance at each node of int1, with twice its current to keep the
settling. That has not been tried, and the row stays open.

int2 sampling-phase reading at fast
-----------------------------------

``stability`` read 12.7 deg for int2's main loop in the sampling phase at fast (P half, 47 deg on
the N half). The kick went into the inverter input ``gp`` and the bench read the output
``x2p``. A diagnostic run of the same deck at fast gave 313 uS of gmn + gmp per inverter at
13 uA and 334 uS for the 1 um autozero switch, so the output moves by the kick times 1/gm
less the switch resistance, 0.17 mV against 3.2 mV at ``gp``. That small step is the
difference of two drops that settle at slightly different rates, and its peak read as a 70%
overshoot. In the same run ``gp`` itself rose with 1.2% overshoot (70.5 deg).

Reading ``gp`` instead was tried next. At slow it read 52.1 deg on the P half, from a peak of
10.7 mV over a final 9.4 mV with no swing below the final value. A kick into ``gp`` read on
``gp`` carries a zero from the switch resistance and the output load, which makes such a peak
without any ringing. The kick now goes into the outputs and is read on the inputs, since
through the switch and the autozero capacitor the input is a plain low-pass of the output.
With it the bench reads 71.3 deg (P) and 72.2 deg (N) at slow and 72.2 deg on both halves at
typical and fast, with overshoots under 1%. int1's sampling-phase kick is unchanged.

int2 PMOS booster reading
-------------------------

int2's PMOS booster in the sampling phase read 37.8 deg at fast and 45.5 deg at typical. The
kick on ``dp`` of the P half alone changes the pair's current, and int2's ``vddi`` then drifts
by 67 uV over the 120 ns window while the floor loop recovers. ``dp`` follows ``vddi``, so the
final value of the window sat 40 uV beyond the booster's own settled level and that creep was
read as overshoot. Read as ``dp`` less ``vddi``, the same run gives 53.1 deg in the sampling
phase and 71.7 deg in the integration phase. The booster's own ringing in the sampling phase,
a swing through zero at about 250 MHz, is real. It is probably set by the refresh switches and
the flying capacitor, which load the booster's gate and ``dp`` in that phase only. Halving int2's PMOS booster current
(``xbbp_source`` 2 um) raised the sampling-phase figure to 58.9 deg at fast, 61.9 deg at
typical and 61.8 deg at slow. The booster's DC gain does not depend on its current in weak
inversion, and ``int2_gain`` at fast reads 61.7 dB after the change against 61.6 dB before it.

int2 gain at slow
-----------------

``int2_gain`` at slow read 53.3 to 57.4 dB. The stacked devices are not the cause. The
cascodes keep 130 to 460 mV above their VDsat, the input devices sit at their drain targets
(the PMOS 25 mV below its model VDsat, by design), and the operating point gives about 79 dB
from gm, gds and the booster gains. The figures in this entry that the bench does not print
come from copies of the schematic deck at slow that also save the gates' waveforms and the
devices' gm and gds. Each inverter
drew only 1.1 uA, because the floor divider takes 1.06 uA of the 4.5 uA feed at 0.96 V and the
replica branches and booster copies take another 1.3 uA. The integration phase then settled
with a time constant of about 41 ns, and at the end of p1 both gates were still 0.14 to
0.35 mV from their final values, which the bench reads as finite gain. Extrapolated to the
settled state, the differential gate change gives about 79 dB. The feed is now 7 uA (70 um).
``vddi`` at slow rises from 0.956 V to 0.994 V, so the feed drop stays under 0.1 V, and the
bench reads 67.3 dB at slow, 66.8 dB at typical and 61.7 dB at fast. At fast the pair draws far
more than the feed at the floor, so only the regulator's share changes. At typical ``vddi``
sits at 0.914 V, and ``modulator_dc`` reads 124.6 uW against 124.9 uW before. A copy of the
slow deck at reltol 1e-7 and vntol 1e-10 gave 67.34 dB against 67.33 dB. ``modulator_dc`` at
slow on the same commit gives a density of 0.758 and 37.3 uW, against 0.75 and 34.2 uW before. The floor
loop kick in ``stability`` now sinks 8.5 uA from int2's ``vddi`` rather than 6 uA, so that the
floor loop is still closed at slow with the larger feed.

The settled gates also sit 35 to 110 uV above the trip level that the bench derives from its
quiet clock and ``vddi`` step, on both halves and in both step clocks, so the high step ends
read 77 to 82 dB at slow while the low ends read 67 to 68 dB. At slow ``vddi`` still climbs by
0.1 to 0.2 mV a clock at the end of the 15-clock hold, and the quiet clocks' common-mode gate
offset climbs with it (143, 152 and 158 uV in clocks 12 to 14 with an 8 uA feed), so the
offset taken from clock 14 does not hold for the step clocks. If the settling residue at the
high ends fell below this error, those ends would read as a negative gain and print 0 dB, as
int1's low step ends do at slow. This is not fixed.

Start-up count after the int2 change
------------------------------------

``startup`` at typical reads 17 clocks on commit 20933f4 against 14 on the commit before it,
both from ``signoff sim`` on the schematic. In both runs int2's watched nodes (``cm2``,
``vddi2``, ``cascode_n2``, ``cascode_p2``) are inside their 5 mV band from clock 6 on. The count
is set by ``cascode_n1``, int1's NMOS booster gate read before each rising clock edge, which
carries 7.6 mV peak to peak of idle-pattern ripple over the last 12 clocks in both runs. That
ripple is wider than the band, so the count is the last clock at which the ripple leaves the
band around the mean of the final eight clocks (11 in the earlier run, 17 now), as the entry on
the start of the whole-modulator decks describes.

int1 layout, first cuts
-----------------------

The kit's ``ntap1`` PCell draws a square of nBuLay, and where that square met the corner of a
row's NWell, KLayout's deck reported NBL.a (minimum nBuLay width 1.00 um) at the first tie of
each PMOS well. The script now drops the nBuLay shape from the tie; LVS takes ``ntap1`` as a
wire, so nothing else changed. The first DRC run also reported M1.d (minimum Metal1 area) on the
via pads of the 0.3 um booster switches, whose diffusion column is too short to add area. The
via pads grew from 0.29 um to 0.31 um square.

The first layout placed every transistor and all twelve small capacitors in one 783 um row.
Its extracted ``int1_settle`` took 382 ns at typical (run ``build/lay_settle_tt``, commit
937d122), against 102 ns on the schematic. The cascode gates carried 60 to 80 fF and the
booster gates 67 to 89 fF of wiring against 2 to 5 fF of estimated load, because each
booster's devices and capacitors were spread along the row. The second cut (commit aaa957e)
moved the small capacitors beside the array and kept the quiet tracks apart. It gave 142.5 ns
at typical (``build/lay_barim_settle_tt``), 904 ns at slow (``build/lay_settle_ss``) and
312 ns at fast (``build/lay_settle_ff``), and 52.6 dB for ``int1_gain`` at typical
(``build/lay_gain_tt2``). The third cut (commit b803274) groups each inverter's devices and
booster capacitors in the row, puts the input devices between the two inverters, and gives
the inverters' inner nets the tracks nearest the row. The cascode gates then carry 16 to
23 fF, and the cut gave 131.4 ns and 57.6 dB at typical (``build/lay3_settle_tt``,
``build/lay3_gain_tt``).

That third cut split the floor divider into eighteen 15.5 um segments, and at slow its
``int1_settle`` stopped with "Timestep too small" at 0.76 us on a node between two
segments, after a singular matrix at the operating point on the next such node
(``build/lay3_settle_ss``). The divider is nine 31 um segments again, as in the second cut,
which ran at slow. In the row those segments made it 32 um tall and lengthened every stub
to the channel, which raised the cascode sources to about 80 fF (commit ef1f556, which gave
135.5 ns at typical, 997 ns at slow and 83.5 ns at fast for ``int1_settle`` and 0 dB at slow
for ``int1_gain``, runs ``build/lay4_*``). The divider now stands below the row beside the
decoupling, with its three ends taken up on Metal4 (commit 4d456a2).

``int1_gain`` read each stacked device's VDsat by its schematic name and gave no figure when a
read failed. An extracted netlist has no such names, so the first extracted run printed no
gain. The reads are now diagnostics: when one fails, the bench prints the gain without them.

With int1's ``layout`` key in ``signoff/barim.toml``, ``int1_settle`` ran on the extracted
int1 at typical (142.5 ns, second cut). The key was not kept, because the ``noise`` bench
reads int1's capacitors by instance name (``@c.xint1.xcs_p1.c1``) and ``benches/noise.py``
groups the noise of int1's inverters and reference switches by instance name, and the
extracted netlist has neither.

The noise bench at typical stopped at its first time point ("Timestep too small ... trouble
with node vdd") once int1's schematic lost its estimated wire loads, which the drawn cell
may not hold. With the loads put back at int1's level in a scratch copy it ran again
(23.07 uVrms), so the bench now puts 2 fF from each int1 node that its inductor holds reach
to ground. It then gives 23.08 uVrms at typical, against 23.12 uVrms before the change.
``int1_settle`` (101.8 ns) and ``int2_gain`` (66.8 dB) at typical on ``signoff/barim.toml``
are unchanged by the move of the loads.

int1 gain read after the p2a edge
---------------------------------

``int1_gain`` read each step end 494 ns into the clock, 1 to 2 ns after ``p2a`` falls. That
edge opens int2's summing-node and autozero switches, whose charge moves ``x1p`` and ``x1n``
by about 1.4 mV at slow, and int1 has not recovered when the sample is taken. The gate change
in the last 14 ns was 0.8 mV against about 0.15 mV for the gain itself. The bench now reads
2 ns before ``p2a`` falls, which is the instant at which int2 samples ``x1``.

The two changes of the typical loss were run apart at typical with the old read time. With the
old 1 um boosters and the new autozero switches the figure is 58.6 dB against 57.6 dB, so the
wider boosters cost about 1 dB. With the new read time and the present boosters and switches
it is 67.0 dB (67.0 to 69.8 dB on the four step ends). The same commit that widened the
boosters also gave int2 a larger autozero switch on ``p2a``, which probably makes the kick
larger. That switch was not run apart.

int1 settling bench start
-------------------------

``int1_settle`` stepped in clock 4. At slow the booster drains were then still 30 mV
(``dn``) and 75 mV (``dp``) from their targets and ``vddi`` was still rising from the start,
so the slow tail came from the start rather than from the step. The figure also depended on
the start. The same netlist read 766 ns from the sign-off deck and 317 ns from a copy that
saved more vectors. The bench now holds the state for 16 clocks, as ``int1_gain`` does, and
steps in clock 16. At slow it then read 220.4 ns. In a copy of the run with the wider Ci1
switches described below, which saved more vectors, the error fell at a single time constant
and stayed within 1 uV of its final value from 500 ns on, so no creep is left from ``vddi``,
whose 3.9 mV droop still recovers over about 1 us. Some start dependence is left: that design
read 380.7 ns from the sign-off deck and 360.7 ns from the copy. The bench also prints the
autozero error at the end of the last sampling phase, ``gp`` minus ``x1p`` and ``gn`` minus
``x1n``, which is -0.7 uV and -0.6 uV at slow.

Mid-rail switches in int1
-------------------------

The Ci1 switches (two 2/4 um units of 0.13 um on each side) pass ``x1p`` near 0.5 V at slow,
where the on-resistance table gives tens of kOhm. In the slow settling transient the drop
across them is 4.7 mV at 40 ns after the step against 103 mV of settling error, so they do
not set the settling. Two 4/8 um units of 0.5 um, about 2 kOhm in all at slow, made
``int1_settle`` at slow worse, 380 ns instead of 221 ns, and the time constant rose from about
31 ns to 37 ns. The Ci1 switches therefore keep their size, and the trade against the
common-mode loop is given under the next heading.

The input switches pass 0.2 to 0.7 V, and the 0.13 um units reach 64 kOhm each at 0.54 V at
slow, a 48 ns time constant with Cs1 against a 236 ns sampling phase. They are now 4/8 um
units of 0.5 um, about 4 kOhm each at worst, and ``tgate`` takes its widths and length as
parameters whose defaults are the old unit. With them ``int1_settle`` at slow read 221.3 ns.
The autozero switch, 2/0.5 um at the 0.5 V trip point, leaves less than 1 uV at the end of the
sampling phase and keeps its size.

Pair current at slow
--------------------

With the benches fixed and the 10 uA feed, each int1 inverter draws about 4 uA at slow, and
``int1_settle`` at slow reads 221.3 ns and ``int1_gain`` 54.7 dB (54.7 to 60.5 dB on the four
step ends). In the gain bench the gate is still settling at the end of the integration phase,
so the figure falls by about 2 dB when it is read 10 ns earlier. The common-mode correction of
the gain bench at slow is good only to some tens of microvolts of gate voltage, as the spread
between the two halves of one clock shows (54.7 and 60.5 dB in clock 20), so the lowest step
end is the pessimistic side of the figure.

A larger feed speeds both rows up, but it lowers the reading of int1's common-mode loop in
``stability`` at slow. That loop's kick response does not ring. It rises to a peak about 30 ns
after the kick and then falls with a time constant near 35 ns, and ``ringing.py`` reads the
fall as overshoot. Its size follows the resistance of the Ci1 switches, since the
common-mode feedback capacitors reach the summing node directly while Ci1 reaches it through
the switch. The runs at slow, each in a copy of the design, were:

=========================  =====================  ============  ===========  ===================
Feed                       Ci1 switch units       int1_settle   int1_gain    int1 common-mode
                                                                              loop in stability
=========================  =====================  ============  ===========  ===================
10 uA                      2/4 um, 0.13 um        221.3 ns      54.7 dB      60.7 deg
12 uA                      2/4 um, 0.13 um        176.4 ns      not run      no figure (note 1)
14 uA                      2/4 um, 0.13 um        128.7 ns      64.0 dB      55.0 deg
14 uA                      3/6 um, 0.13 um        233.2 ns      not run      not run
14 uA                      2/4 um, 0.5 um         262.4 ns      not run      71.9 deg
14 uA                      4/8 um, 0.5 um         292.4 ns      61.1 dB      71.8 deg
18 uA                      2/4 um, 0.13 um        146.3 ns      not run      not run
=========================  =====================  ============  ===========  ===================

Note 1: the response to int1's P-side autozero kick was still moving at the end of its
window, so the bench gave no figure.

Two other causes of the slow fall were tried at 14 uA and the small switches, and neither
moved the reading: 0.5 pF on each booster current bias (``vbb_n``, ``vbb_p``) read 55.0 deg,
and int2's ``x1`` switches as 4/8 um units of 0.5 um read 52.8 deg. ``vddi`` rises by about
150 uV during the kick, linearly rather than with the fall's time constant.

No setting passes all three rows at slow, so the feed stays at 10 uA and the Ci1 switches keep
their size, and ``int1_settle`` and ``int1_gain`` remain open at slow. The settling time moves
by a factor of two between switch sizes whose resistance differs by 1.5, which points to a
small slow component of the differential response that lies close to the 20 uV band. That
component was not identified.

int1 figures after the bench fixes
----------------------------------

These are schematic figures from ``signoff sim signoff/barim.toml BENCH --corner CORNER
--samples 0`` with the 10 uA feed, the 0.5 um input switches and the benches above. No
mismatch run was made.

==================================  ============  =============  ============
Figure                              typical       slow           fast
==================================  ============  =============  ============
``int1_gain.min_db``                66.3 dB       54.7 dB        61.0 dB
``int1_settle.t_ns``                109.4 ns      221.3 ns       61.3 ns
int1 autozero error (P, N)          0.1, 0.0 uV   -0.7, -0.6 uV  0.4, 0.4 uV
``vddi`` droop after the step       2.2 mV        3.9 mV         1.5 mV
==================================  ============  =============  ============

In ``stability`` the worst of int1's own loops reads 60.7 deg for the main loops at slow (the
common-mode loop) and 46.8 deg for the boosters at fast (the PMOS booster in the sampling
phase). int2's loops set the row figures at fast. ``modulator_dc`` at typical gives a density
of 0.75 and 125.0 uW.

Block benches from two starts
-----------------------------

The block benches reached their first point through ngspice's transient fallback, because
gmin and source stepping fail on the capacitor plates that the switches hold. They now ramp
the supply over 200 ns from a discharged start (``uic``), so no held node starts where the
fallback left it. Both starts were run at typical on the same netlist (``signoff sim
signoff/barim.toml BENCH --corner typical --samples 0``, the fallback start in a copy of the
commit before the change):

==============  =================  ============================
Bench           Fallback start     Discharged start, 200 ns ramp
==============  =================  ============================
int1_gain       66.40 dB           66.13 dB
int1_settle     99.4 ns            99.9 ns
int2_gain       66.81 dB           65.86 dB
stability       72.2, 58.4, 72.2   72.2, 58.3, 72.2 deg
==============  =================  ============================

The stability figures are the main, booster and floor-loop margins. The gain benches differ
by up to 1 dB, which at 66 dB is about 6 uV at the inverter input for a 100 mV output step.
The decision bench already started from a supply ramp, and the noise bench starts inside the
integration phase, where every floating node is held. The whole-modulator decks start from
their own supply ramp.

Slow corner from the discharged start
-------------------------------------

From the discharged start the gain and settling benches read worse at slow than from the
fallback start, because the booster level shifts had not converged after 16 clocks:
int2_gain read 0 dB on two step ends (69.2 dB after 32 clocks), int1_gain 57.5 dB and
int1_settle 501 ns. The benches now hold 32 clocks before they measure. With the 10 uA feed
int1 then read 56.6 dB and 220.7 ns at slow. A 12 uA feed (``xfeed`` 120 um) gives 61.4 dB,
184.6 ns and a main-loop margin of 63.0 deg at slow, and 99.1 ns at typical, where the floor
regulator holds ``vddi`` and the feed changes little. It is taken. The wider feed device broke
the kit's latch-up rule LU.a (an n-well tie within 20 um of every P+ diffusion), so the layout
draws it as two halves of 60 um with a tie between them.

Junction areas of multi-finger devices
--------------------------------------

The kit's MOS subcircuit computes the junction areas and perimeters from the finger count
only when ``as`` is zero, and takes a given ``as`` as it stands. Every multi-finger device of
the first cut was given the area of a single finger (for example ``as=0.68p`` for 8 um in four
fingers, where the kit's own formula gives 2.12 pF of source and 1.52 pF of drain area), and
``cinv`` gave its input devices and cascodes one finger's area. Every MOS now carries the
areas and perimeters that the kit's formula gives for its fingers; in ``cinv`` and the
parameterized cells the odd-finger form is used for every count, which gives the same total
area. The change was run on the schematic with ``signoff sim signoff/barim.toml BENCH
--corner CORNER --samples 0`` (run folders ``build/jx_*``):

==================  ======  ============  =====Figure              Corner  Before        After
==================  ======  ============  ============
``int1_gain``       slow    61.4 dB       61.3 dB
``int1_settle``     slow    184.6 ns      185.0 ns
``int2_gain``       fast    62.0 dB       62.0 dB
``stability``       fast    67.8, 50.3    67.8, 50.1
``decision.gap``    slow    11.8 ns       11.8 ns
``noise``           (85 C)  18.98 uVrms   18.98 uVrms
==================  ======  ============  ============

The stability figures are the main and booster margins in degrees.

Finger width and the PMOS model
-------------------------------

The kit's PMOS model loses its current above a finger width of about 12 um. A 360 um by
0.13 um PMOS at ss, -40 C, with 0.58 V of gate drive and 0.58 V across it, carries 1.0 mA in
36 fingers of 10 um but 9 uA in 12 fingers of 30 um. In four fingers the current per um of
width is 2.78 uA up to 12 um a finger, 2.47 uA at 15 um, 0.64 uA at 20 um and 0.03 uA at
30 um, while the NMOS rises smoothly with width. The first attempt to draw the scaled int1
below with three times the finger width stalled its ``vddi`` at 0.47 V at slow for this
reason. Every finger in the design is 10 um or narrower.
=======
Start-up, attempt 2
-------------------

The common-mode error of int1 at start-up is removed where it arises, in Ci1. A power-on
block (``cells/por.spice``) asserts ``preset`` in each sampling phase for the first clocks
after the supply ramp, and while it is asserted one extra switch on each side connects Ci1's
output plate to the inverter output (``fp`` to ``x1p``, ``fn`` to ``x1n``) in the sampling
phase as well. The summing node is then held at ``vcm`` and the output is autozeroed, so Ci1
charges to ``vcm`` less the trip point, its steady common-mode charge, and its differential
charge to zero. int1 gains the ``preset`` port, ``barim`` places the block, and the block
benches of int1 tie ``preset`` low, so they run with the switches off.

In this attempt the block was a timer: a 1/8 um PMOS mirrored from ``vbp`` charged a 1.1 pF
``cap_cmim`` until a long-channel inverter tripped, and a NOR gate with ``p1b`` gave
``preset``. The switches were transmission gates of 1/2 um at 0.5 um. A scratch deck of
``bias``, ``phases`` and the block alone released the preset at 4.55 us at typical, 5.10 us
at slow and 4.11 us at fast, that is after five, six and four sampling phases.

``startup`` gave the counts below (``signoff sim signoff/barim.toml startup --corner CORNER
--samples 0``, schematic). The same command on the commit before the change read 20 clocks at
typical (``build/st_base_tt``). The last node to settle was found by applying the settling
rule of ``benches/measure.py`` to each watched node of the run on its own.

=========  ======  ============================  ===================================
Corner     Clocks  Run                           Last node to settle
=========  ======  ============================  ===================================
typical    10      ``build/st_por_tt``           ``cascode_p1`` (``cm1`` at 6)
slow       15      ``build/st_por_ss``           ``cascode_p2`` (``cm1`` at 8)
fast       10      ``build/st_por_ff``           ``cascode_p1`` (``cm1`` at 7)
=========  ======  ============================  ===================================

The transmission gates' load moved ``int1_settle`` and ``int1_gain`` a little for the worse
at slow (table in the next entry). The larger cost is the timer's dependence on the ramp. It
starts once ``vbp`` is up, near 0.6 V of supply, so with a 10 us ramp the scratch deck
released the preset at 6.7 us at typical, 8.9 us at slow and 5.0 us at fast, before the ramp
ended and before the first clock, and no preset took place.

Start-up, attempt 3
-------------------

After attempt 2 the count is no longer set by the common mode. At every corner ``cm1``
settles by clock 8, and the last nodes are the PMOS booster gates (``cascode_p1``, and
int2's ``cascode_p2`` at slow). Each level-shift capacitor starts discharged and the flying
capacitor removes a third of its error per clock. The Ci1 preset does not reach those
capacitors, and presetting them needs nodes inside the booster cells, so that is not built.
``cm2`` settles by clock 9 at every corner, so int2's Ci gets no preset either.

This attempt makes the preset count clocks instead of time, so it no longer depends on the
ramp or on ``vbp``. A 100 fF bucket is filled to ``vdd`` on ``p2`` and shared with a 1.05 pF
timer on ``p1``, and the sixth share takes the timer past the detector's threshold. In the
scratch deck the preset was released early in the sixth sampling phase at every corner, both
after a 2 us ramp (4.76 to 4.78 us) and after a 10 us ramp (12.76 to 12.78 us). The block
assumes that the clock starts once the supply is up, as it does in the benches, and it does
not re-arm after a short supply dip.

The switches also became single NMOS devices of 1/0.5 um, driven by ``preset`` alone, to
take the transmission gates' load off ``fp`` and ``x1``. The first run of the new block at
typical still had the transmission gates and read 10 clocks (``build/st_count_tt``). With the
NMOS switches ``startup`` gave, on the schematic:

=========  ======  ============================  ===================================
Corner     Clocks  Run                           Last node to settle
=========  ======  ============================  ===================================
typical    10      ``build/st_count_nsw_tt``     ``cascode_p1`` (``cm1`` at 6)
slow       15      ``build/st_count_nsw_ss``     ``cascode_p2`` (``cm1`` at 6)
fast       10      ``build/st_count_nsw_ff``     ``cascode_p1`` (``cm1`` at 8)
=========  ======  ============================  ===================================

The other rows were run with ``signoff sim`` on the schematic. The commit before the change
was run from an export of it (``build/base_main``). Stability gives the main, booster and
floor-loop margins.

======================  =======================  =======================  =======================
Figure                  Before the change        Attempt 2                Attempt 3
======================  =======================  =======================  =======================
int1_settle, typical    99.14 ns                 99.16 ns                 99.12 ns
int1_settle, slow       184.63 ns                184.89 ns                184.68 ns
int1_gain, typical      66.55 dB                 66.53 dB                 66.57 dB
int1_gain, slow         61.35 dB                 61.31 dB                 61.35 dB
stability, typical      72.2, 58.3, 72.2 deg     72.2, 58.3, 72.2 deg     72.2, 58.3, 72.2 deg
stability, slow         63.0, 60.2, 72.2 deg     63.0, 60.2, 72.2 deg     63.0, 60.2, 72.2 deg
noise, typical          18.98 uVrms              18.98 uVrms              18.98 uVrms
noise, slow             18.06 uVrms              18.06 uVrms              18.06 uVrms
======================  =======================  =======================  =======================

The runs of attempt 3 are ``build/st_nsw_settle_tt``, ``build/st_nsw_settle_ss``,
``build/st_nsw_gain_tt``, ``build/st_nsw_gain_ss``, ``build/st_nsw_stab_tt``,
``build/st_nsw_stab_ss``, ``build/st_nsw_noise_tt`` and ``build/st_nsw_noise_ss``. Those of
attempt 2 are the same names with ``st_por_`` and those before the change are under
``build/base_main/build`` with ``st_base_``. The largest change of attempt 3 is 0.05 ns of
``int1_settle`` at slow. Attempt 3 is kept. Its cost is the block itself, 1.15 pF of
``cap_cmim`` and eleven devices, two small NMOS devices in int1, a gate load on ``p1``,
``p1b`` and ``p2b``, and the ``preset`` port of int1, which the drawn int1 does not have yet.
``modulator_dc`` was not rerun.

Noise, int1 scaled by three
---------------------------

This attempt was made on a copy of the design (commit 084714c, not taken) before the junction
areas above were corrected.

The noise estimate read 19.0, 18.1 and 19.9 uVrms at typical, slow and fast against the
12 uVrms limit. Each of its terms is kT/C-like, so int1 was scaled by three. Every cap_cmim
unit of Cs1, Ci1, Cc1 and the CMFB capacitors is now 17.36 um square (0.455 pF, three times the
0.152 pF of the 10 um unit as the kit's model gives it), the booster level shifts and flying
capacitors are 0.6 pF and 0.3 pF, and the bias decoupling on ``vtn``, ``vtp``, ``vgn`` and
``vgp`` is 1.5 pF. Every MOS of int1 has three times its fingers at the same finger width,
which includes the switches, the select drivers, the inverters, the boosters, the replica and
target branches, the feed (36 uA), the pass device and the decoupling (about 600 pF). The
floor divider and the error amplifier keep their size. ``booster_n`` and ``booster_p`` take
``fingers``, ``shift`` and ``fly``, ``cinv`` passes them on as ``boost``, ``shift`` and
``fly``, and ``tgate`` takes ``ng``. Their defaults are the old sizes, so int2 is unchanged.
The int1 kicks of ``stability`` and the vddi pulse of ``int1_gain`` are three times their old
size, so the nodes move as far as before.

These are schematic figures from ``signoff sim signoff/barim.toml BENCH --corner CORNER
--samples 0``. The run folders are ``build/sc_noise_tt``, ``build/sc_noise_slow``,
``build/sc_noise_fast``, ``build/sc_int1_gain_tt``, ``build/sc_int1_gain_slow``,
``build/sc_int1_gain_fast``, ``build/sc_int1_settle_tt``, ``build/sc_int1_settle_slow``,
``build/sc_int1_settle_fast``, ``build/sc_int2_gain_typical``, ``build/sc_int2_gain_slow``,
``build/sc_int2_gain_fast``, ``build/sc_stability_typical``, ``build/sc_stability_slow``,
``build/sc_stability_fast``, ``build/sc_decision_typical_slow_fast`` and
``build/sc_modulator_dc_typical``.

==========================  ============  ============  ============  =============
Figure                      typical       slow          fast          limit
==========================  ============  ============  ============  =============
``noise.in_uvrms``          11.05         10.53         11.48         at most 12
``int1_gain.min_db``        66.98         65.79         62.29         at least 60
``int1_settle.t_ns``        91.2          156.8         51.7          at most 220
``int2_gain.min_db``        67.61         69.22         62.03         at least 60
``stability`` main          72.06         56.90         67.82         at least 60
``stability`` booster       58.30         60.23         50.38         at least 45
``stability`` regulator     72.17         64.02         72.17         at least 60
``decision.gap_ns``         7.79          11.81         5.92          at least 4
``decision.advance_ns``     4.30          6.61          3.21          at least 2
``decision.overlap_ns``     0             0             0             at most 0
``decision.wrong``          0             0             0             at most 0
``modulator_dc.density``    0.75          not run       not run       0.73 to 0.77
``modulator_dc.power_uw``   285.2         not run       not run       at most 200
==========================  ============  ============  ============  =============

At typical the noise terms are 4.17 uVrms for sampling, 6.17 for the inverters, 5.90 for
autozero, 5.02 for refresh, 2.31 for the network and 1.13 for int2. Each of int1's terms fell
by close to the square root of three.

Two rows miss. The power at typical is 285 uW, against about 125 uW before. The cause is the
floor regulator, which holds int1's ``vddi`` at about 0.93 V at typical, where the pair draws
far more than its feed. A deck run outside the project (int1, int2, the comparator and ideal
phases at typical, int1 on its own supply) gave 65 uA for the old int1, of which the pass
device carried 35.5 uA and the feed 14.4 uA. It gave 186 uA for the scaled int1, with 105 uA
through the pass device and 43 uA through the feed. The pair current on the floor grows with
the device width, so scaling int1 by three cannot meet both the noise and the power rows while
the floor stays where it is.

The main loop margin at slow reads 56.9 deg on int1's common-mode loop, against 63.0 deg
before. As described under "Pair current at slow", that response does not ring. It peaks
about 28 ns after the kick and then falls by 0.18 mV (0.10 mV before) with a time constant
near 35 ns, which ``ringing.py`` reads as overshoot. Two runs in copies of the design show
two causes. With 1 pF added at each int1 output in the bench, which restores the old ratio of
int2's load to int1's own, the loop read 59.7 deg. With the floor divider at three times its
current (``rhigh`` w = 1.345 um), so that the pair gets exactly three times its old current
at slow, it read 57.6 deg. Neither change was kept.

The phase drivers were not changed. The same deck measured the charge that each ideal phase
source delivers over one edge at typical. The heaviest phase, ``p1b``, takes the charge of
110 fF before and 243 fF after the scaling, and ``p1`` takes that of 87 fF and 193 fF. The
``decision`` bench loads each phase with 300 fF, so its rows still bound the scaled load.

The scaled int1 was drawn in a second copy (commit a89f81e, not taken), with the
unit at 17.36 um, three times the fingers, and the feed and pass device in pieces of 12
fingers for the latch-up rule. The row grew from 594 um to 1038 um and the array from 410 um
to 596 um, KLayout's deck reported no marker and signoff's LVS matched. Its extracted
``int1_settle`` at slow (``signoff sim signoff/int1.toml int1_settle --corner slow``) did not
finish within signoff's 30 minutes on the shared machine, so no extracted figure exists.

Noise stays open. The attempt shows that int1 can meet the noise row only with wider devices
whose current at typical is not set by the floor, which needs a lower floor for them and a new
headroom table at the four crossings. That is not done.

Noise bench at fast after the junction change
---------------------------------------------

In the clean-clone sign-off run of commit 75df5ec the ``noise`` bench stopped at fast with
"Timestep too small; initial timepoint" on the branch of int2's level-shift hold
(``vhold_shift2_np``). Sparse's default pivot threshold of 0.001 picks pivots too small to solve
by next to the 1 GH holds. With ``pivrel=0.1`` the bench gives 18.98, 18.06 and 19.90 uVrms at
typical, slow and fast (``signoff sim signoff/barim.toml noise --corner CORNER --samples 0``,
run folders ``build/pv_noise_*``, schematic), the figures of the runs before the change.

Planted model fault that removed Cc1 units
------------------------------------------

The first planted fault for the model's ``sndr`` row kept two of the ten ``cap_cmim`` units of
Cc1 on each side. In a patched copy the ``model`` bench stopped at slow with "no such device
or model name c.xint1.xcc_p3.c1", because ``benches/noise.sp`` reads every capacitor of int1 by
its instance name, and a missing unit is a failed deck, which signoff counts as no catch. Its
block figures before the stop were 56.5 dB and 276 ns at slow. The fault now draws Cc1 from
4.5 um units instead (``tests/faults/int1_autozero_unit_size.patch``), which keeps every name.

Model settling law at slow
--------------------------

The first fit of the model's settling law took the linear time constant from the step's tail
between 1% and 0.03% and the slewing law between 70% and 1%. At slow the transistor step
falls with about 10 ns to 0.8%, stays near 0.3% between 60 and 100 ns, and then falls with
about 25 ns, so the tail gave 35 ns and the law settled in 208 ns against the step's 185 ns
(``signoff sim signoff/barim.toml model --corner slow --samples 0``, commit bd89748). A slow
exponential added to the law (a doublet) was fitted to the tail next, and gave 215 ns,
because the plateau is no exponential. The law is now searched over time constant, knee and
power at once against 36 levels from 70% to 0.02%, which gives 202 ns at slow and agrees within
1.5 ns at typical and fast. The law is pessimistic at slow. With the slow corner's other
parameters and the same noise seed, the model gave 83.1, 82.6 and 82.8 dB for this law, a
linear law of 9 ns and the first fit, so the choice moves the SNDR there by about 0.5 dB.

Model fault and the sndr row
----------------------------

In the clean-clone sign-off run of commit e33a1b3 the ``faults`` check failed on
``int1_autozero_unit_size`` with "spec:sndr fails without the fault too, so it can catch
nothing". signoff judges a fault on the whole row, and ``sndr`` misses at typical (79.8 dB) and
fast (78.6 dB) without the fault, although the fault does move it at slow (82.7 to 78.4 dB in a
patched copy). The fault is therefore kept out of ``signoff/barim.toml`` and listed in
``signoff/pending`` until the noise row, and with it ``sndr``, is met. The same run took 105
minutes of wall time, 17 of them in the ``faults`` check, most of that in the three model runs
of this fault.

Integrator gain reading
-----------------------

The gain benches referred each half's gate to a trip point rebuilt from the autozero reading,
a quiet clock's gate offset and 0.46 times the ``vddi`` change, calibrated while a 10 uA
pulse was still ramping ``vddi`` (R26). They now read each step end against a centre clock:
the gain is the output change over the gate change between the two readings, both taken at
the end of the integration phase, less the trip point's move with ``vddi`` between them. The
supply sensitivity comes from the autozero phase, where each gate equals its output, read
before and after a current pulse that ends a phase earlier. A reading whose corrected gate
change has the sign of its output change prints no figure.

The first cut kept the 240 ns integration phases. At slow it read 68.0 dB, but ``vddi`` fell
by 1.75 mV between the centre and the low end, because each step draws charge from it and
the pair alone brings it back with a time constant near 0.8 us (R22). The supply term was
then -809 uV against a gate change of -749 uV, so the figure stood on the calibrated
sensitivity alone. The integration phase of each read clock is now 4 us longer. At slow the
``vddi`` change falls to 75 uV and the supply term to 35 uV, and the figure reads 74.5 dB
(``int1_gain``, slow, commit 5e1eca9, schematic, ``build/g3_slow``). The 6.5 dB between the
two readings of the same circuit is either an error of the correction in the short phase or
booster loops that are still settling at 240 ns, and these runs do not tell them apart.

The same benches on the schematic and on the extracted int1 read:

====================  =======  =========  =========  ==================================
Figure                Corner   Schematic  Extracted  Runs
====================  =======  =========  =========  ==================================
``int1_gain.min_db``  typical  66.22 dB   65.49 dB   commit 5e1eca9, ``build/g3_CORNER``
``int1_gain.min_db``  slow     74.50 dB   73.13 dB   and ``build/signoff/int1``
``int1_gain.min_db``  fast     60.87 dB   60.74 dB
``int1_settle.t_ns``  typical  99.32 ns   120.40 ns  commit ee3be6f, ``build/s4_CORNER``
``int1_settle.t_ns``  slow     185.16 ns  252.31 ns  and ``build/x4_CORNER``
``int1_settle.t_ns``  fast     55.80 ns   68.65 ns
====================  =======  =========  =========  ==================================

With the old reading the extracted int1 read 61.5, 56.0 and 56.4 dB. The settling times did
not change, and the extracted run at slow still misses its 220 ns row.

The first cut also stopped at typical, because it required the pulse to move ``vddi`` by
1 mV and the floor regulator holds it to 0.12 mV there. The pulse now has to move ``vddi``
by at least the change that it corrects, which it does at every corner.

In the saturation-voltage reads, ngspice took ``$device.nsg13_lv_nmos`` for a variable named
``device.nsg13_lv_nmos``, failed every read and voided the run. The name is now written
``{$device}``.

Model bench after the staged tolerance
--------------------------------------

The staged hold replaced the ``tran`` command of ``int1_settle`` by ``run`` and ``resume``.
``model/run.py`` placed its ``wrdata`` line after a ``tran`` command, so it found none and the
fit would have had no settling record. It now places the line after the deck's last ``tran``
or ``resume`` and fails when there is neither (``tests/test_compose.py``).

Supply sensitivity where vddi is stiff
--------------------------------------

On the extracted int1 at typical the 10 uA pulse moved ``vddi`` by only 16.8 uV, because the
floor regulator takes it up, and the sensitivity read 1.79 and 1.95 instead of the 0.56 of
the schematic (``int1_gain``, typical, commit 5e1eca9, extracted, ``build/signoff/int1``).
The check passed, since the ``vddi`` changes that it corrects were 4.4 and 1.2 uV, but the
supply terms of 7.9 to 8.6 uV are then known only to about their own size against gate
changes near 70 uV, which is up to 1 dB on the 65.5 dB figure. At fast the pulse moved
``vddi`` by 37 uV, the sensitivity read 1.03 and 1.11, and the supply terms were up to 7.4 uV
against gate changes of 95 to 140 uV. A pulse large enough to move
a regulated ``vddi`` would move the unregulated one at slow by tens of mV, so the
calibration still needs a form that holds at both ends. This is not fixed.

Settling bench on the extracted int1
------------------------------------

``int1_settle`` first printed the current into ``vddi`` from the feed and pass devices'
drain currents. The extracted netlist has no device names, so those reads failed there, and
signoff voided all three extracted runs because the print rested on them (``signoff run
signoff/int1.toml``, commit 9fe830a). The bench now feeds int1 through its own 0 V source and
prints int1's whole supply current, averaged over the clock before the step, which every
netlist has. That current holds the pair together with int1's bias branches and floor
amplifier.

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

Regulated pair supply
---------------------

The regulated pair supply of both integrators is kept in
``design/next/regulated_pair_supply.patch`` and is not in the cells yet, because
``layout/int1.py`` does not draw its devices (so int1's LVS would fail) and ``modulator_dc``
and ``startup`` were not run on it at slow and fast. The notes below describe that patch.

Mirror ratios drawn by width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first regulator took its feed, tail and sink currents from ``vbn`` through devices drawn
wider than the 1 um bias diode (5.5 um, 12 um in two fingers). In a harness of int1, int2 and
the comparator at typical these carried about 1.39 times their intended share, and the hot
share (a 15 um device) was 2.5 times its estimate. The harness drew 177 uA from the supply
against 101.5 uA for the second cut, and vddi sat at 0.96 V at typical and 0.985 V at fast.
The cause is the narrow-width effect of the 1 um diode against the wider copies. Every copy of
``vbn`` is now drawn in 1 um fingers, the fixed share was cut to four fingers, the hot device
to 12 um, and the separate NMOS sum branch was replaced by fixed and hot sinks in parallel.
The same harness then drew 140.9 uA, with vddi at 0.916 V (typical) and 0.915 V (fast).

Load regulation
~~~~~~~~~~~~~~~

The single-stage error amplifier drives the pass diode with its whole gm, so its output
conductance is 40 gm, about 3.7 mS at typical in the harness (a 60 uA step moved vddi by
16 mV). The pass diode's current moves from about 1.2 uA at the typical load to 3.8 uA at the
fast load, and the pair's offset moves by that change over gm, so vddi sits about 14 mV above
its set point at typical and 9 mV below it at fast. The 10 mV hold from no load to the full fast
load needs about 15 mS, or roughly 30 uA of tail current, which the 200 uW power row does not
leave room for. It is not met.

Common-mode loop at slow
~~~~~~~~~~~~~~~~~~~~~~~~

With a fixed share of four ``vbn`` fingers (about 4.6 uA), int1's pair at slow ran at about
12 uA per inverter instead of the 4 uA that the old feed gave, and stability_main read
47.4 deg at slow (int1's common-mode kick in the integration phase, overshoot 0.208) against
63.1 deg for the second cut. Copies of that stability deck read 49.9 deg with three fingers,
55.7 deg with two, and 47.3 and 47.5 deg with the booster currents halved and doubled, so the
margin follows the pair current at slow and not the boosters. With two fingers of 5 um
(about 1.8 uA) the bench read 58.1 deg with vddi at 0.970 V, and int1_settle 152.8 ns. The
fixed share is now two fingers of 7 um (about 1.3 uA), which puts the pair near the second
cut's 4 uA at slow. The cause, a common-mode crossover that rises with the pair's gm faster
than the cascode and booster poles at ss, -40 C, was not traced further. The hot share
carries the typical and fast currents.

int2 gain at slow
~~~~~~~~~~~~~~~~~

int2 first took the same smaller fixed share as int1, and int2_gain read 52.7 dB at slow
(74.9 dB with four fingers). int2's inverter is the size of the replica, so at slow it ran
near 1.3 uA, where its gain falls. int2 keeps four 4 um fingers, and its slow common-mode
margin stays at 72 deg.

Figures
~~~~~~~

Schematic, ``signoff sim`` with ``--samples 0`` on the cells of the patch, with the gain
benches of commit 04327f9 (the reading against the quiet clock, before the centre-clock
reading). The int1 figures at typical and fast and the int1_settle figure at slow were run
on an earlier state of the patch whose int1 is the same and whose int2 took a smaller feed
share, and int2_gain at typical and fast on a first state whose int2 has the same devices as
the patch.

============  ================  ============  ============  ============
Row           Limit             Typical       Slow          Fast
============  ================  ============  ============  ============
int1_gain     at least 60 dB    65.7          64.1          61.3
int1_settle   at most 220 ns    165.2         193.2         55.4
int2_gain     at least 60 dB    67.4          74.9          61.8
============  ================  ============  ============  ============

===================  ================  ============  ============  ============
Row                  Limit             Typical       Slow          Fast
===================  ================  ============  ============  ============
stability_main       at least 60 deg   72.2          62.4          67.5
stability_booster    at least 45 deg   62.2          58.0          54.7
stability_regulator  at least 60 deg   72.2          72.2          72.2
===================  ================  ============  ============  ============

The stability figures are on the cells of the patch. modulator_dc at typical on them gave a
density of 0.75 and 140.4 uW, against 125.4 uW for the second cut, and startup found the loop started after 10 clocks at typical
and 11 at slow. int1_settle with four mismatch samples at slow read 177.0, 181.1, 173.4 and
172.2 ns (193.3 ns without mismatch). Both regulator kicks read
an overshoot below the 0.005 floor of ``benches/ringing.py`` at every corner.

vddi of int1 in the int1_gain runs is 0.858 V (typical), 0.957 V (slow) and 0.894 V (fast).
A harness of int1, int2 and the comparator with the inputs at 0.45 V, run on the cells
of the patch, gave the following at the end of a 3.9 us run.

===========  ==========  ==========  ===========  ==================  ==========  ===========  ==================
Corner       int1 vset   int1 vddi   int1 pass    int1 pair per half  int2 vddi   int2 pass    int2 pair per half
===========  ==========  ==========  ===========  ==================  ==========  ===========  ==================
typical      0.837 V     0.857 V     30.2 uA      11.4 and 10.2 uA    0.911 V     17.1 uA      4.7 uA
slow         0.941 V     0.956 V     14.7 uA      5.4 and 4.3 uA      1.013 V     9.6 uA       2.3 uA
fast         0.896 V     0.893 V     133.9 uA     49.3 and 47.8 uA    0.909 V     54.7 uA      14.9 uA
===========  ==========  ==========  ===========  ==================  ==========  ===========  ==================

int1's vddi sits 20 mV above its set point at typical and 15 mV at slow, because its pass sink
(2 uA) was sized for the larger typical load of the four-finger share. Halving it would move
both offsets toward zero and has not been run.

The headroom table (``doc/headroom.rst``) is made from the device tables and under-reads the
hot share against the circuit (0.9 uA against about 2 uA at typical in simulation), because
the tables hold the device at a third of vdd and 4 um in two fingers. It is open at typical
on the PMOS side and at both ff, 85 C rows on both sides; the 50 mV there needs wider inputs
and cascodes or the n-well bias, which are not in this change.

CPU time of the CI run
----------------------

``.ci/run`` printed its CPU total as ``$(times | tail -n 1)``. A command substitution runs in a
subshell, whose children are none of the runs, so the clean-clone sign-off run of commit
c1aa0de printed 0m0.000s for both user and system time. ``.ci/run`` now writes ``times`` to
``build/ci_times.txt`` from its own shell and prints the children's line from there. A shell that
waited for a one-second ``yes`` printed 0.575 s of user and 0.432 s of system time with the new
form and 0 with the old one.

Booster gate coupling in int1's channel
---------------------------------------

Each booster gate of int1 (``gboost_n_p`` and ``gboost_p_p`` in half P, ``gboost_n_n`` and
``gboost_p_n`` in half N) floats on its 200 fF level-shift capacitor in the integration
phase. Any capacitance from it to the cascode gate that its booster drives, or to a net that
moves with the output, feeds the booster's output back onto its held input. The channel gave
the inverters' inner nets their tracks in the order of their leftmost pins, which put
``gboost_p_n`` between ``cp_n`` and ``cn_n`` over about 45 um in half N, while half P's gates
had other neighbours. Both halves also carried about 1.4 fF from each booster amplifier's
drain stub, which ran up from the row 0.4 um from the gate's stub.

The booster gates now take the tracks nearest the row. Each lies between two ``vss`` shield
tracks that overrun it by 1 um at each end and are tied by Via2 wherever a ``vss`` stub from
the row crosses them. The gates of the two halves do not overlap in x, so each gate is in line
with its twin and their stubs are equally long. Each booster amplifier's drain moved to the
column away from its gate contact, so the gate's stub now runs beside the supply's stub. The
channel grew from 79 to 80 tracks (51.8 um to 52.4 um), and the cell's bounding box from
0.2405 to 0.2409 mm2.

The couplings below are in fF, summed over the ``Cw`` elements between each pair of nets in
the netlist that ``signoff extract signoff/int1.toml int1`` wrote at commit 09c88d7 (before)
and at commit 6dd71f2 (after). "Own" is the gate's half. Every gate's coupling to the other
half's ``cp`` and ``cn`` and to ``fp``, ``fn``, ``xp``, ``xn``, ``gp`` and ``gn`` is below
0.01 fF in both netlists.

==============  ========  ========  ======  ======  ========  ========  ======  ======
Before          own cp    own cn    x1p     x1n     own dn    own dp    vss     total
==============  ========  ========  ======  ======  ========  ========  ======  ======
``gboost_n_p``  0.00      1.42      0.04    0.00    9.53      0.04      5.97    21.7
``gboost_p_p``  1.95      0.05      0.08    0.00    0.11      11.51     5.16    34.3
``gboost_n_n``  0.03      2.30      0.00    0.00    1.86      0.06      4.51    22.2
``gboost_p_n``  6.92      2.36      0.00    0.03    0.07      3.67      5.42    31.8
==============  ========  ========  ======  ======  ========  ========  ======  ======

==============  ========  ========  ======  ======  ========  ========  ======  ======
After           own cp    own cn    x1p     x1n     own dn    own dp    vss     total
==============  ========  ========  ======  ======  ========  ========  ======  ======
``gboost_n_p``  0.00      0.15      0.03    0.00    1.64      0.03      21.07   27.6
``gboost_p_p``  0.13      0.05      0.05    0.00    0.06      1.69      24.19   35.8
``gboost_n_n``  0.02      0.12      0.00    0.00    1.58      0.02      11.22   17.6
``gboost_p_n``  0.10      0.05      0.00    0.03    0.08      1.66      23.84   35.4
==============  ========  ========  ======  ======  ========  ========  ======  ======

The shields move the gates' neighbours to ``vss``, so each gate's total grows where its track
is long. ``gboost_n_p`` runs 76 um, because half P's n-booster shift capacitor stands at the
far end of its capacitor group, and ``gboost_n_n`` runs 29 um. That difference now shows as
10 fF more on half P's gate, where before 9.5 fF of it went to ``dn_p``, the shift capacitor's
other plate. ``cn_n`` and ``cp_n`` are now neighbours and couple by 2.2 fF, as ``cn_p`` and
``cp_p`` do by 2.0 fF.

The kit's DRC deck (``make drc``) reports no marker, LVS matches, and the fault pass still
catches ``tests/faults/int1_top_plate_via.patch``. ``signoff sim signoff/int1.toml
int1_settle --corner typical --samples 0`` on the extracted int1 gave 119.5 ns at commit
6dd71f2 and 120.4 ns at commit 09c88d7, on one ngspice thread each.

Booster gates and the p2 clock
------------------------------

Each booster gate floats in p2, so a clock edge that couples to it moves the booster's trip
point for the whole integration phase. In the row each booster's refresh switch came right
after its hold switches. The Metal2 stub that took the booster gate up from the refresh switch
ran 0.9 um from the stub of a hold switch's ``p2`` gate, or 1.2 um from a ``p2b`` gate in a
p-booster's PMOS, which gave every booster gate about 1 fF to ``p2`` and each p-booster gate
0.57 fF to ``p2b``.

In a second layout attempt at the int1_gain row (the shields were the first), the booster
devices took a fixed order in each well (``ROW_ORDER`` in the patch
``design/next/int1_booster_gates_off_p2.patch``, which also adds a test of the order).
The switches that refresh a gate stand on the side of the gate's other pins and the hold
switches on the far side, so no ``p2`` or ``p2b`` stub runs beside a gate's stub, and none
crosses under an n-booster gate's track. Half N takes a mirrored order because its capacitors
are on its right. A tie is placed ahead of every refresh switch that carries a booster gate and
ahead of each inverter's booster capacitors, so the gate's stub on the refresh switch and on
the n-booster's shift capacitor has a supply stub on its left. The p-booster gates' tracks
still pass over the stubs of the hold switches, and they keep 0.06 fF to ``p2`` and 0.03 fF
to ``p2b``. The row grew from 599.0 to 600.2 um, and the cell's bounding box
from 0.2409 to 0.2413 mm2.

The couplings below are in fF, summed over the ``Cw`` elements between each pair of nets in
the netlist that ``signoff run signoff/int1.toml --only drc,lvs,pex`` wrote from the layout at
commit a5ac30b (before) and from that layout with the patch applied (after). "Own" is the gate's half. Every gate's
coupling to ``p1a``, ``p1ab``, ``p2a`` and ``p2ab`` and to the other half's ``cp``, ``cn`` and
``x1`` is below 0.01 fF in both netlists.

==============  =====  =====  =====  =====  ======  ======  ======  =====  =====
Before          p1     p1b    p2     p2b    own cp  own cn  own x1  vss    total
==============  =====  =====  =====  =====  ======  ======  ======  =====  =====
``gboost_n_p``  0.005  0.000  0.965  0.000  0.000   0.155   0.025   21.07  27.6
``gboost_p_p``  0.075  0.058  0.964  0.569  0.133   0.049   0.051   24.20  35.8
``gboost_n_n``  0.067  0.000  0.994  0.000  0.018   0.123   0.000   11.22  17.6
``gboost_p_n``  0.075  0.058  0.964  0.569  0.101   0.049   0.025   23.85  35.4
==============  =====  =====  =====  =====  ======  ======  ======  =====  =====

==============  =====  =====  =====  =====  ======  ======  ======  =====  =====
After           p1     p1b    p2     p2b    own cp  own cn  own x1  vss    total
==============  =====  =====  =====  =====  ======  ======  ======  =====  =====
``gboost_n_p``  0.006  0.000  0.000  0.000  0.000   0.155   0.025   22.10  26.7
``gboost_p_p``  0.074  0.058  0.064  0.031  0.149   0.049   0.051   25.17  35.7
``gboost_n_n``  0.021  0.000  0.000  0.000  0.004   0.144   0.029   9.04   13.5
``gboost_p_n``  0.077  0.061  0.060  0.031  0.101   0.052   0.025   24.93  35.5
==============  =====  =====  =====  =====  ======  ======  ======  =====  =====

The n-booster gates also lost their 0.75 fF to ``vgn``, and the p-booster gates gained about
0.5 fF to ``vdd`` from the new well ties. ``gboost_n_n`` now spans its own inverter's
cascode, as ``gboost_n_p`` always did, so the two n-booster gates carry about the same
coupling to their own ``cn`` and ``x1``.

DRC and LVS passed on that layout. The benches below ran on its extracted netlist with
``signoff sim signoff/int1.toml int1_gain --corner CORNER -j 1`` and ``signoff sim
signoff/int1.toml int1_settle --corner CORNER -j 1``, one ngspice thread each. The gate
changes are the bench's ``gate_*`` readings, each gate's change from its own autozero level to
the end of the read clock. ``int1_gain`` prints them only with a figure, so for the runs
without one they were read from the same readings file with the bench's own ``error``
function. The fast run was repeated on the layout at commit a5ac30b for comparison.

===================  ==================  ======  ======  ======  ======  ======  ======  ======  ======
Layout and corner    ``int1_gain``       p 18    p 22    p 20    p 24    n 18    n 22    n 20    n 24
===================  ==================  ======  ======  ======  ======  ======  ======  ======  ======
a5ac30b, fast        63.36 dB            839.2   733.9   755.7   795.7   663.1   803.9   791.1   747.0
patch, fast          none (half n, 22)   29.1    -76.2   -56.9   -13.2   -145.1  -18.2   -26.4   -67.2
patch, typical       none (half p, 18)   -2.5    33.5    69.7    90.3    1.9     -7.2    188.9   73.3
patch, slow          none (half p, 18)   24.8    341.1   467.5   438.4   114.0   234.4   612.2   429.3
===================  ==================  ======  ======  ======  ======  ======  ======  ======  ======

Gate changes are in uV, for clocks 18 and 22 (the step ends) and 20 and 24 (the centre clocks).
"None" means that the bench printed no figure because the named half at the named clock had its
gate on the output's side of the trip point. At fast the common offset of about 750 uV is gone,
and every gate now ends within 150 uV of its autozero level. The figure is read from the
difference between an end's change and the centre clocks' mean, which at the named clock now
has the sign of the output's swing once the supply term is applied.

``int1_settle`` on that layout gave 118.6 ns at typical and 68.2 ns at fast, against its
limit of 220 ns. The layout is kept as the patch and is not drawn in int1, because with it the
row prints no figure at fast, where the present layout reads 63.36 dB.

Input port coupling in int1's channel
-------------------------------------

Each half's sampling capacitor bottom plate (``ap`` in half P, ``an`` in half N) is switched to
its input port (``inp``, ``inn``) in p1 and to a reference in p2. The channel gave both ports
tracks in the general order, which put ``inp`` next to ``ap`` and ``inn`` between ``vcm`` and
``an``, with ``refn`` two tracks away, over most of the row's length. Each of those runs
couples the port to a net that the schematic does not connect to it. Copies of the extracted
netlist point to this wiring ("Coupling experiments on the extracted int1" below).

In the third layout attempt at the int1_gain row, which int1 now carries, the two ports took
the tracks right above the booster gates. Each lies between two ``vss``
shield tracks. The lower shield of ``inp`` is on the slot of the booster gates' upper shields,
and the two ports share the shield between them. The shields run from the left end of the channel to 1 um past the
port's last stub and are tied by Via2 wherever a ``vss`` stub from the row crosses them. The
input tgates' device columns are only 0.9 um apart, so every input stub has a Metal2 ``vss``
stub 0.44 um to either side of it, which runs from the pin up to the port's upper shield and
ends there on a Via2. The script asserts that no other pin lies within 0.85 um of an input
stub. The channel grew from 80 to 82 tracks, and the cell's bounding box from 0.2409 to
0.2416 mm2.

The couplings below are in fF, summed over the capacitors between each pair of nets in the
netlist that ``signoff run signoff/int1.toml --only drc,lvs,pex`` wrote at commit a5ac30b
(before) and at commit 4314808 (after). "Own" is the port's plate.

=========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Before     own     refp    refn    vcm     preset  p1      p1b     vdd     vddi    vss
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
``inp``    55.34   1.73    0.10    0.07    0.03    0.20    1.60    2.14    2.09    49.05
``inn``    55.99   0.08    16.07   9.48    2.04    2.06    1.60    0.94    0.15    8.04
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

=========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
After      own     refp    refn    vcm     preset  p1      p1b     vdd     vddi    vss
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
``inp``    1.46    0.12    0.09    0.06    0.03    0.34    0.38    0.88    0.31    122.66
``inn``    1.51    0.15    0.13    0.06    0.07    0.34    0.42    0.80    0.31    130.02
=========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

Before the change ``inp`` also carried 1.92 fF to ``seldb_b``. After it, no coupling of either
port to a net other than ``vss``, its own plate or ``vdd`` exceeds 0.42 fF, and ``inp`` and
``inn`` couple to each other by 0.03 fF. The total capacitance of ``inp`` went from 116.4 to
129.8 fF and that of ``inn`` from 101.1 to 137.7 fF. The track of ``inn`` runs 26 um further
than that of ``inp``, to reach its PMOS tgates.

DRC and LVS pass, and ``tests/faults/int1_top_plate_via.patch`` still applies.

The extracted benches were run on the layout of commit 4314808 with ``signoff sim
signoff/int1.toml int1_gain --corner CORNER -j 1 --out OUT`` and the same command for
``int1_settle``, one ngspice thread each. Gains are in dB and settling times in ns.

=======  =========  =========  =========  =========  =========  ===========
Corner   min_db     gain 18 p  gain 18 n  gain 22 p  gain 22 n  int1_settle
=======  =========  =========  =========  =========  =========  ===========
typical  64.22      71.42      65.74      78.21      64.22      119.57
fast     62.08      62.08      63.39      62.18      63.98      69.02
slow     no figure                                              not run
=======  =========  =========  =========  =========  =========  ===========

At slow the reading of that time printed no figure, because half P at clock 22 had its gate
on the output's side of the trip point ("Unresolved gate changes in the int1 gain reading").

int1 gain bench with the phase generator
----------------------------------------

``int1_gain`` drove int1 from ideal PWL phase sources and read each step end against the gate
of a centre clock, corrected only for the move of ``vddi``. A move of a half's trip point
between the two clocks therefore counted as input. The integrator's charge error in a clock
follows the gate's change from that clock's own autozero level, so the bench now reads that.
int1 is clocked as barim clocks it: a 2 MHz clock through 100 Ohm with 1 ns edges drives
``phases``, ``por`` presets the state to the trip point, and d and db come through 100 Ohm.
Each read clock's low time is 500 ns longer. ``benches/inverter_gain.py`` reads the deck's
readings file and prints the figures (``tests/test_inverter_gain.py``).

The reading was built in these steps, each run with ``signoff sim signoff/barim.toml
int1_gain --corner CORNER --samples 0`` on the schematic unless it says otherwise:

- A step end read against its own autozero alone read about 51 dB at fast. Every gate ends its
  integration phase 180 to 400 uV off its autozero level at fast, 216 uV in a clock with no
  charge step, most likely from the switches' charge and the fall of ``vddi`` from p1 to p2
  (170 to 380 uV). The step ends are now read against centre clocks, which carry the same
  offset.
- With the old schedule the centre clock before the low end was a hold clock and the one
  before the high end a step clock. At fast half P read 58.4 dB at its low end against
  62.7 dB for half N's low end, and both halves' gates moved together by 74 uV between the hold
  clock and the step end. Every read clock now follows the same two steps, of 0.1 and 0.05 V.
- Without a supply term the slow corner gave no figure. The unregulated ``vddi`` moves by 0.1
  to 0.8 mV within a read clock there, while 0.15 V at 74 dB needs only about 30 uV of gate.
  The trip point's sensitivity is taken from pulses into ``vddi`` as before.
- A 10 uA pulse in the hold clocks 29 and 30 moved ``vddi`` at slow by 8.9 mV and left it
  2 mV low at the first reading. The pulses now come after the last reading.
- ``echo`` writes six digits, which is 1 uV on a gate near 0.5 V. The deck now writes each
  value with ``print`` at 12 digits.
- On the extracted int1 a 10 uA pulse moved the regulated ``vddi`` at fast by 37 uV, less
  than the 55 to 60 uV that it had to correct, and the device reads of the schematic's names
  voided the run. There are now two pulse pairs, 2 uA for the unregulated ``vddi`` at slow and
  40 uA elsewhere, and the largest one that moves ``vddi`` by no more than 10 mV is taken. Each
  pair moves ``vddi`` up and back, because the trip point itself drifts by 10 to 25 uV a clock
  on the extracted int1, which gave sensitivities above 1. The device reads are listed in
  ``may_fail`` of ``signoff/int1.toml``.
- The centre clock reached from the high end read about 40 uV above the one reached from the
  low end on the extracted int1 at fast, in both halves, from the boosters' memory of the
  end. Each step end is now read against the mean of the two centre clocks.
- The hold was cut from 30 to 24 clocks, in the same change as the pulse pairs. The schematic
  moved by 0.05 dB at fast and under 0.01 dB at slow.

On the extracted int1 of the layout before the booster gate shields, the bench with the
30-clock hold and a single 40 uA pulse read 58.3 dB at fast, on half N's high end, as the
coupling of half N's booster gates predicts, against 62.2 dB on the schematic.

The same bench on the extracted int1 gives no figure at typical and slow, with and without
the shields. The table gives each read clock's gate change from its own autozero at typical,
before the supply term, in uV, from runs with the 30-clock hold. Half P is at its low end in
the first clock and at its high end in the third, and half N the other way round.

====================  ===========  ===========  ===========  ===========
Run                   P low end    centre       P high end   centre
====================  ===========  ===========  ===========  ===========
schematic, half P     321          253          199          251
schematic, half N     202          252          316          250
extracted, half P     558          628          592          647
extracted, half N     563          751          557          633
====================  ===========  ===========  ===========  ===========

On the schematic each gate moves against its output, by about 120 uV over the 0.3 V swing.
On the extracted int1 (with the shields) both step ends of each half sit 45 to 135 uV below
the mean of its centre clocks, so each half's low end falls on the output's side of its trip
point, and half N's two centre clocks differ by 118 uV. The same figures came within 1.5 uV
with integration phases of 4.25 us instead of 0.75 us, and within 0.2 uV with a 1 ns step
limit instead of 5 ns and with reltol 1e-7, so neither settling nor the simulator's accuracy
explains them.

With a 24-clock hold the new bench cost about 2.4 times the old one on the schematic (253844
Newton iterations at slow), because the phase generator's edges hold the step near 0.15 ns
for 30 ns after each clock edge. With seven runs sharing the machine a schematic run took 14
to 19 minutes and an extracted run 30 to 36 minutes, against 6.1 minutes for the old deck
beside them. A clean-clone CI run with that deck did not end within CI's 120 minutes. The deck
now holds 16 clocks, and its later stages take the time steps of reltol 1e-4 through
``trtol`` while their Newton iterations converge to 1e-5 and 1e-6; that costs 38% of the
iterations, and reads 0.08 dB higher at fast and 0.66 dB higher at typical than the 24-clock
hold (``doc/bench_cost.rst``, int1_gain with the phase generator). The clocks after the hold
are numbered 17 to 29: the step ends are clocks 18 and 22, the centre clocks 20 and 24, and
the pulses come in clocks 25 to 28.

Coupling experiments on the extracted int1
------------------------------------------

To find which wiring does this, the deck and netlist that ``signoff run signoff/int1.toml``
wrote for ``int1_gain`` at typical in an interrupted clean-clone CI run of commit 381d51d,
whose int1 configuration had ended (shielded layout, 24-clock hold) were copied, and in each
copy one group of Magic's coupling capacitors inside int1 was replaced by two capacitors of the
same value from each net to ``vss``, so every net keeps its total. Each copy ran in ngspice on
one thread, with the last tolerance stage at ``trtol`` 700 (``doc/bench_cost.rst``), and was
read with the ``inverter_gain.py`` of commit 381d51d. The as-extracted copy reproduced the CI
run's readings within 4 uV.

In the table, each step end is given in uV against the mean of its half's two centre clocks
(correct signs are + for half P's low end and - for its high end, and the other way round for
half N), with the mean centre-clock change from autozero and the difference between the two
centre clocks.

================================  =====  ======  ============  ======  ============  ======  ==========
Couplings moved to ``vss``        Count  fF      P ends        P       N ends        N       min_db
                                                               centre                centre
================================  =====  ======  ============  ======  ============  ======  ==========
none                              0      0       -78, -46      635     -127, -133    689     no figure
all between two signal nets       1195   2993    +67, -56      72      -55, +65      68      66.81
on bias nets and ``trip``         445    666     -74, -55      640     -124, -143    694     no figure
on the booster gates              73     35      -75, -50      65      -128, -133    132     no figure
between the two halves            43     226     -66, -77      645     -133, -111    682     no figure
on the plates and inputs          165    714     +54, -41      636     -61, +73      619     62.14
plates to ``fp``, ``fn``          4      93      -77, -46      634     -124, -133    687     no figure
plates to ``x1p``, ``x1n``        4      75      -76, -41      632     -124, -130    686     no figure
plates to summing nodes, gates    8      30      -82, -47      636     -132, -134    689     no figure
plates to all nets but those      69     471     +51, -33      634     -59, +75      620     no figure
on ``inp`` and ``inn``            84     157     +58, -44      635     -61, +75      617     62.99
================================  =====  ======  ============  ======  ============  ======  ==========

Two groups of wiring account for what the schematic does not show. The 35 fF on the four
booster gates move every gate by about 560 uV in the integration phase, in both halves and in
every clock; on the layout each gate has about 1 fF to ``p2``, which kicks it while it floats.
The 157 fF on the input ports put both step ends below the centre clocks and give half N its
memory of the previous end, and the largest of them join each input port to its own switched
plate (``ap`` to ``inp`` 55.3 fF, ``an`` to ``inn`` 56.0 fF); ``inn`` also has 16.1 fF to
``refn`` and 9.5 fF to ``vcm``, which ``inp`` lacks. The copy with the input couplings moved
reads 62.99 dB, against 66.81 dB with every coupling moved and 67.0 dB on the schematic, so
other wiring still costs about 4 dB there. How a capacitance between two driven nets moves a
reading taken after 750 ns of static phase was not worked out; a signal-dependent split of the
input switches' charge at the end of p1 is the likeliest path, and it was not tested.


Three layout attempts were made at the row: the ``vss`` shields around the booster gate
tracks, the booster gates kept clear of the ``p2`` stubs (kept as a patch, see "Booster gates
and the p2 clock") and the ``vss`` shields around the input ports ("Input port coupling in
int1's channel"). int1 is drawn with the first and the third. In the clean-clone sign-off run
of commit 80404a5 the extracted int1 read 64.2 dB at typical and 62.1 dB at fast, and gave
no figure at slow, where half P's gate at its high step end ended on the output's side of its
trip point. The schematic read 67.5, 74.0 and 62.2 dB in the same run. The next section shows
that the slow reading was the reading's fault, not the circuit's.

Unresolved gate changes in the int1 gain reading
------------------------------------------------

Failure: on the extracted int1 at slow, ``int1_gain`` printed no figure, so the row stood as
missed. ``benches/inverter_gain.py`` refused any step end whose gate change, after the supply
term, had the sign of its output change.

Cause: half P's changes at slow are a few microvolts, smaller than the reading can resolve.
Within each read clock the unregulated ``vddi`` rises by 0.8 to 1.3 mV, and the trip point
follows it at 0.465 V/V, so the supply term is 350 to 610 uV. After it is taken out, the two
centre clocks that form the reference still differ by 25.9 uV on half P and 33.5 uV on half N.
Half P's changes were +3.4 uV at clock 18 and +7.3 uV at clock 22, the second on the output's
side, so their sign was set by the reference and the supply term, not by the inverter.

Fix: the difference between the two centre clocks of a half, after the supply term, is taken
as the least change that the reading resolves. A smaller change, on either side, gives a lower
bound on the gain: the output swing over the change's size and that difference together, the
largest gate change that the readings allow. A resolved change on the output's side still
gives no figure. Each end prints ``resolved_CLOCK_HALF`` and ``resolution_CLOCK_HALF_uv``, and
``tests/test_inverter_gain.py`` holds a change on the output's side within the resolution, the
bound against a resolved gain in both orders, and a resolved change on the output's side.

Runs: ``signoff sim signoff/int1.toml int1_gain --corner CORNER`` on the extracted int1 and
``signoff sim signoff/barim.toml int1_gain --corner CORNER --samples 0`` on the schematic, at
commit 1079f77 (the int1_gain runs of 1079f77). Gains in dB; "bound" marks an unresolved end.
That build of the layout drew one of the array track orders of the next section; the drawn
int1 of commit f758047 reads 63.25, 70.95 and 62.08 dB.

=========  =========  ============  ============  ============  ============  =========
Corner     min_db     P, 18         N, 18         P, 22         N, 22         schematic
=========  =========  ============  ============  ============  ============  =========
typical    63.20      63.20 bound   65.74         65.25 bound   64.22         67.48
slow       70.94      74.16 bound   70.94         73.04 bound   70.97         74.01
fast       62.08      62.08         63.39         62.18         63.98         62.25
=========  =========  ============  ============  ============  ============  =========

At typical the figure falls from 64.22 to 63.20 dB: half P's changes (40.1 and 18.3 uV) lie
within its centre clocks' 63.2 uV difference. The larger part of that difference is the supply
term's: at typical the regulated ``vddi`` moves by only 52 uV under the 40 uA pulse pair, the
fitted sensitivity is -1.3 V/V, and the raw gates of the two centre clocks differ by 15.4 uV.
Every end on the schematic is resolved (resolution under 3 uV), and the schematic figures did
not move. The 30 mismatch runs at slow (``--samples 30``, same commit) read 70.46 to 75.02 dB
with all 120 step ends resolved (resolution at most 8.8 uV), as before. The row is met on the
extracted int1 at every corner and leaves ``signoff/pending``.

Array track order and the hash seed
-----------------------------------

Failure: builds of the same layout code extracted to different netlists. The clean-clone
sign-off run of 80404a5 read int1_settle at slow as 404.8 ns on the drawn int1, and the int1
configuration of a clean-clone run of 3660a8a, with the same circuit, deck and layout code,
read 251.09 ns. The netlist of that run and that of the int1_gain runs of 1079f77 differed in
25 coupling capacitors, the largest ``an`` to ``x1n`` (28.8 against 13.9 fF) and ``an`` to
``x1p`` (14.0 against 27.1 fF).

Cause: ``draw_array`` in ``layout/int1.py`` sorted each column's bottom-plate nets by their
first letter only. ``x1p`` and ``x1n`` tie, so in the four columns that hold both they kept the
order of a Python set of strings, which follows the per-process hash seed. Drawn under twelve
seeds, int1 came out as four different layouts.

Fix: the outputs' tracks now run with the column's own half's output first, in every column of
either half, and ``tests/test_layout.py`` draws int1 under two hash seeds and compares the two
layouts. Of the four layouts that the seeds gave, two follow a rule of this kind: the own
output first or the own output second in every column. Both were extracted and run with
``signoff sim signoff/int1.toml BENCH --corner CORNER``:

==========================  =================  =====================  ===================
Order in each column        int1_gain, dB      int1_settle at slow    taken
                            (typ, slow, fast)
==========================  =================  =====================  ===================
own output first            63.25, 70.95,      251.09 ns              yes (f758047)
                            62.08
own output second           63.16, 70.92,      438.89 ns              no
                            62.08
==========================  =================  =====================  ===================

The first order is drawn. With it int1_settle reads 119.47 ns at typical and 68.92 ns at fast
(the int1 runs of f758047). DRC and LVS pass on it, and the wiring is 6.66 pF in all.
Earlier extracted figures in these notes come from whichever order the build drew.
