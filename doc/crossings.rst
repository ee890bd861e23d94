Crossings of the ranges
=======================

The sign-off corners put process, supply and temperature together (slow is ss, -40 C, 1.08 V
with the high passives; fast is ff, 85 C, 1.32 V with the low ones). The specification's ranges
also allow the combinations below, so each block's shortest bench was run there once, outside
CI, on the schematic. You can repeat the runs with ``make crossings``, which uses
``benches/crossings.toml`` for the three corners that signoff does not run.

============================  =======  =====  ======  ===========  ===========
Crossing                      Process  Temp   vdd     Resistors    Capacitors
============================  =======  =====  ======  ===========  ===========
slow and cold (the slow row)  ss       -40 C  1.08 V  high (wcs)   high (wcs)
fast and hot at low supply    ff       85 C   1.08 V  low (bcs)    low (bcs)
slow with fast passives       ss       -40 C  1.08 V  low (bcs)    low (bcs)
fast with slow passives       ff       85 C   1.32 V  high (wcs)   high (wcs)
============================  =======  =====  ======  ===========  ===========

Results
-------

The decision bench (phase generator and comparator) ran at commit a2f9848 with
``signoff sim benches/crossings.toml decision --corner fast_low_supply,slow_fast_passives,fast_slow_passives --samples 0``.
Neither block has changed since. int1_settle and int2_gain ran at commit d0b8f07 (int1 fed
12 uA, benches holding 32 clocks from a discharged start) with the same command for those two
benches. The slow row is from ``signoff sim signoff/barim.toml BENCH --corner slow --samples 0``
on the same commits.

==========================  ===========  ===========  ===========  ===========  ==========
Figure                      Slow, cold   Fast, hot,   Slow, fast   Fast, slow   Limit
                                         1.08 V       passives     passives
==========================  ===========  ===========  ===========  ===========  ==========
int1_settle                 184.6 ns     55.3 ns      167.4 ns     66.5 ns      220 ns
autozero error left         0.6 uV       0.2 uV       0.5 uV       0.4 uV
vddi recovery after step    1217 ns      53 ns        1058 ns      61 ns
int2_gain, worst step end   69.2 dB      62.4 dB      70.9 dB      62.7 dB      60 dB
phases_gap                  11.81 ns     6.53 ns      8.87 ns      8.20 ns      4 ns
phases_advance              6.61 ns      3.58 ns      4.87 ns      4.51 ns      2 ns
decision delay              3.87 ns      0.87 ns      3.85 ns      0.52 ns
decision_overlap            0 ns         0 ns         0 ns         0 ns         0 ns
decision_wrong              0            0            0            0            0
==========================  ===========  ===========  ===========  ===========  ==========

Every block works and holds its rows at every crossing. The slow-cold int2_gain figure is
from the 32-clock deck at commit cc9e2f9, and the slow-cold decision figures from the
clean-clone sign-off run of commit 2d6907f. With fast devices the pair current is largest and
the booster amplifiers leave the least margin, so int2_gain is lowest at both fast crossings
(62.4 and 62.7 dB), as it is at the fast corner (62.0 dB). At slow, with either passives,
``vddi`` recovers from its step droop over about 1 us, but the step itself settles within
185 ns.

The 16-clock benches had been run at these crossings before the 32-clock hold. They read
int2_gain 0 dB and int1_settle 373 ns with fast passives at slow, the same start-up artefact as
at the slow corner (``doc/design_notes.rst``), and the same figures as above within 0.5 dB and 0.2 ns
elsewhere. No crossing is kept as a row of its own, because none misses where the sign-off
corners hold.
