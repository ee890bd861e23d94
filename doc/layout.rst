int1 layout
===========

int1 is drawn by ``layout/int1.py`` with gdstk. The transistors, resistors and capacitors are
the kit's PCells, made one at a time in KLayout's Python by ``layout/pcells.py``, and every wire
is drawn by the script. ``make layout`` writes ``build/gds/int1.gds``, and ``make signoff``
builds it before it runs ``signoff run`` on every configuration. The device sizes are the
``SIZES`` table at the top of the script. They must agree with ``cells/int1.spice`` and its
subcells, which LVS checks.

.. image:: plots/int1_layout.png

``make layout-plot`` redraws the picture above from the same script.

Floorplan
---------

The cell is built in four parts:

- A row of transistors stands on y = 0. It holds the shared NMOS (reference select gates,
  switch NMOS, summing-node and autozero switches, replica and bias NMOS), then each
  inverter's cascodes, boosters and booster capacitors in their own wells, with the input
  devices of both halves between the two inverters, and last the shared PMOS on ``vdd`` and
  on ``vddi``.
- A channel above the row holds one horizontal Metal3 track for each net. Every pin of the row
  comes up to its track on its own Metal2 stub, and every capacitor pin comes down to its track
  on Metal4. No two stubs of one metal share a column, which the script asserts, so the wiring
  cannot short. The four booster gates take the tracks nearest the row, each in line with its
  twin in the other half and between two ``vss`` shield tracks that span it and are tied by
  Via2 to the ``vss`` stubs that cross them. Each booster amplifier has its drain on the column
  away from its gate contact, so the gate's stub runs beside the supply's. The input ports
  ``inp`` and ``inn`` take the next tracks, each between two ``vss`` shield tracks that run from
  the left end of the channel past the port's last stub. Every stub of an input tgate has a
  Metal2 ``vss`` stub 0.44 um to either side of it, tied to the port's upper shield. The
  inverters' other inner nets come next, then the clocks, and the summing nodes, inverter
  inputs, outputs and ``fp``/``fn`` take the tracks nearest the array with a free track on each
  side.
- The unit capacitor array sits above the channel, with the bias decoupling capacitors
  (``vtn``, ``vtp``, ``vgn``, ``vgp``) beside it.
- The pair-supply decoupling (13 NMOS of 100 um by 10 um in parallel, 1300 um of gate in all)
  is stacked below the row, with the floor divider to its left. Metal4 rails take their nets
  up to the channel, clear of the row.

Every port is labelled on its Metal3 track at the left end of the channel. The floor divider is
a chain of nine equal ``rhigh`` segments of 31 um (two for the 200 kOhm top, seven for the
700 kOhm bottom), which LVS merges back into the two schematic resistors.

Unit capacitor and array
------------------------

Cs1, Ci1, the common-mode capacitors and Cc1 are built from one 10 um by 10 um ``cap_cmim``
unit of 0.152 pF (1.5 fF/um2 and its edge). The schematic values were moved to whole units:

==================  ===========  =====  =========  ==========================
Capacitor           Schematic    Units  Built      Ratio to Cs1
==================  ===========  =====  =========  ==========================
Cs1, per side       1.50 pF      10     1.52 pF    1
Ci1, per side       7.50 pF      50     7.60 pF    5 (k1 = 0.2 exactly)
Ccm/2, each of 4    0.75 pF      5      0.76 pF    0.5
Cc1, per side       1.50 pF      10     1.52 pF    1
==================  ===========  =====  =========  ==========================

Every value grows by 1.3% or less, and every ratio is exact. The summing node now takes the
top plate of each Cs1 unit as it does for the other capacitors, so each array column has one
top-plate net (``xp`` or ``xn``) on one TopMetal1 strap, and the bottom plates (Metal5) reach
Metal4 tracks in the gap beside the column.

The array has 16 columns of 10 units. The columns belong to the halves in the pattern
``PNNPPNNPPNNPPNNP``, so both halves have their centroid at the array's centre. Within each
half the units are dealt in pairs that are point-symmetric about the centre, so Cs1, Ci1 and
Cc1 of each half have their centroid exactly there. The two common-mode capacitors of a half
have five units each, so one pair holds one unit of each, and their centroids lie a unit's
distance either side of the centre. Each half fills its 80 slots with 80 units. A ring of dummy units with both plates on
``vss`` surrounds the array.

The input devices are split into single fingers in common-centroid order: the NMOS inputs as
``PNNP`` and the PMOS inputs as ``PNNPPNNP``.

The booster level-shift (200 fF) and flying (100 fF) capacitors and the four 0.5 pF bias
decoupling capacitors keep their schematic sizes and are drawn as single devices, the booster
ones in the row beside their boosters. The refresh ratio is therefore set by two sizes, not by
one unit.

Results
-------

The figures below are from the extracted netlist of the layout at commit 4d456a2 (Magic's
capacitance extraction through ``signoff extract``). Each was run with ``signoff sim
signoff/int1.toml BENCH --corner CORNER --samples 0``, in the folder that the table names.

========================  ===================================================  =========
Check                     Result                                               Run
========================  ===================================================  =========
KLayout DRC (kit deck)    no marker, density and antenna rules aside           make drc
LVS (Magic and netgen)    circuits match uniquely                              signoff
Wiring capacitance        6.2 pF in all, of which 1.9 pF on ``vddi``           signoff
Area                      0.231 mm2 (bounding box)                             signoff
========================  ===================================================  =========

=================  ==============  =========  =========  =========  =====================
Row                Limit           Typical    Slow       Fast       Schematic (typical)
=================  ==============  =========  =========  =========  =====================
int1_gain          at least 60 dB  58.0 dB    46.6 dB    53.0 dB    57.6 dB
int1_settle        at most 220 ns  131.1 ns   1026 ns    78.8 ns    102.2 ns
=================  ==============  =========  =========  =========  =====================

The run folders are ``build/lay5_gain_tt``, ``build/lay5_gain_ss``, ``build/lay5_gain_ff``,
``build/lay5_settle_tt``, ``build/lay5_settle_ss`` and ``build/lay5_settle_ff``. The DRC line
is the kit's own ``run_drc.py`` on one thread (``make drc``, maximal rule set), and
``signoff run signoff/int1.toml --only drc,lvs`` gives the same. The schematic column is
from the clean-clone run of commit 2d6907f (``README.md``). The schematic misses the gain row
at every corner and the settling row at slow (766 ns there), and the extracted int1 misses
the same ones. At slow, ``vddi`` droops 3.7 mV at the step and recovers in 670 ns, as on the
schematic. The gain runs took 6.5 minutes each and the settling runs 2 to 3 minutes, on one
ngspice thread with another run beside them.

The whole ``signoff run signoff/int1.toml -j 2`` at commit f0df9dd took 15.7 minutes of wall
time and ended ``SIGNOFF OPEN``: lock, DRC, LVS, extraction and the fault pass, and the two
rows are open in ``signoff/pending``. Its figures agree with the table within 0.1 dB and 2 ns
(``build/signoff/int1/spec/values.csv``). It notes that each bench's operating point
converged only through ngspice's transient fallback, which the schematic runs show as well.

The extracted wiring is about 210 to 220 fF on each summing node, 110 to 120 fF on each
inverter input, 240 to 290 fF on each output, 47 to 64 fF on each cascode source, 14 to
21 fF on each cascode gate and 22 to 34 fF on each booster gate. The schematic's estimated
loads on the last three were 2 to 5 fF, so the boosters are slower on the layout.

Where the extraction loss goes
------------------------------

The drawn int1 read 56.0 dB at slow against 61.3 dB on the schematic with the gain bench of
commit 04327f9. To find the cause, the deck that ``signoff sim signoff/int1.toml int1_gain
--corner slow --samples 0`` wrote for the extracted netlist was copied, wiring capacitors
(Magic's ``Cw`` elements) were removed from the copy group by group, and each copy was run in
ngspice with the kit's OSDI models (one thread each, folders under ``build/me/r27`` of the
working tree, not kept). The device geometry is the extracted one in every copy.

=================================================  ==========  ========  ==============
Copy of the extracted deck                         Removed     Worst     Quiet-clock
                                                                         gate offset
=================================================  ==========  ========  ==============
as extracted                                       0 fF        56.0 dB   0.40, 0.51 mV
every wiring capacitor removed                     6326 fF     61.4 dB   0.08, 0.08 mV
wiring on the inverter inputs (gp, gn)             295 fF      58.5 dB   0.39, 0.53 mV
wiring on cascode, booster and booster inner nets  459 fF      56.6 dB   0.43, 0.54 mV
wiring on x1, Ci1 plates and summing nodes         1352 fF     61.4 dB   0.38, 0.52 mV
couplings between the two halves' signal nets      215 fF      59.1 dB   0.39, 0.51 mV
couplings within one half's signal nets            519 fF      56.2 dB   0.39, 0.51 mV
=================================================  ==========  ========  ==============

The schematic reads 61.3 dB, so the drawn devices' own junctions (every finger drawn with
its own diffusion) cost nothing, and the whole loss comes from the wiring on the
integrator's signal nets: the outputs, the Ci1 plates, the summing nodes and the inverter
inputs. About 3 dB of it comes from 215 fF of coupling between the two halves' nets (x1p to
x1n 52 fF, fp to x1n 23 fF, xp to x1n 19 fF, gp to xn 9 fF among them). The cascode sources
and booster gates, which carry several times the schematic's estimate, cost about 0.6 dB. The
gate offset of the quiet clock, which that bench subtracts from a deviation of about 0.15 mV,
grows five times with the wiring.

With the gain bench that reads each step end against a centre clock in a stretched
integration phase (the deck of commit 9fe830a), the same
extracted int1 at slow reads 73.1 dB against 74.5 dB for the schematic
(``signoff sim signoff/int1.toml int1_gain --corner slow --samples 0``). Most of the 5 dB
was therefore the reading, and about 1.4 dB is left for the wiring. With that bench
``signoff run signoff/int1.toml`` at commit 5e1eca9 read 65.5, 73.1 and 60.7 dB on the
extracted int1 at typical, slow and fast, against 66.2, 74.5 and 60.9 dB on the schematic. Separating the halves'
signal routes in the channel, or a grounded shield between them, is the layout change that
this points to. It has not been drawn yet.

The layout fault ``tests/faults/int1_top_plate_via.patch`` draws the via under each array
column's top-plate strap on the wrong layer. ``signoff/int1.toml`` lists it as a
``[[fault]]``, and LVS catches it.
