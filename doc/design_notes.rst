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
