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
node, which move the node without a jump, and the reading takes the worse of the two
ratios.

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
