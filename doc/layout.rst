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
Metal4 tracks in the gap beside the column. The tracks run, from the column outwards, the
outputs ``x1p`` and ``x1n`` (the column's own half's first), the switched plate, the
integrating plate and the inverter input, in the same order in every column of either half.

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

The extracted figures below come from the int1 runs of commit f758047 (``README.md``):
``signoff sim signoff/int1.toml BENCH --corner CORNER`` for ``int1_gain`` and
``int1_settle``, and ``signoff run signoff/int1.toml --only drc,lvs,pex`` for the checks, the
wiring and the area. That configuration extracts the layout with Magic's capacitance extraction,
without wire resistance, and runs the int1 rows' benches on that netlist at the three
corners. The schematic figures come from the barim configuration: ``int1_gain`` from the
int1_gain runs of commit 1079f77, ``int1_settle`` from the clean-clone sign-off run of
commit 80404a5.

========================  ===================================================  =========
Check                     Result                                               Run
========================  ===================================================  =========
KLayout DRC (kit deck)    no marker, density and antenna rules aside           signoff
LVS (Magic and netgen)    circuits match uniquely                              signoff
Wiring capacitance        6.66 pF in all, of which 1.91 pF on ``vddi``         signoff
Area                      0.2416 mm2 (bounding box)                            signoff
========================  ===================================================  =========

=============  ==============  ==========  ============  ==========  =====================
Row            Limit           Typical     Slow          Fast        Schematic (typical,
                                                                     slow, fast)
=============  ==============  ==========  ============  ==========  =====================
int1_gain      at least 60 dB  at least    70.9 dB       62.1 dB     67.5, 74.0, 62.2 dB
                               63.3 dB
int1_settle    at most 220 ns  119.5 ns    251.1 ns      68.9 ns     99.3, 185.2, 55.8 ns
                                           (missed)
=============  ==============  ==========  ============  ==========  =====================

``make drc`` runs the kit's own ``run_drc.py`` on one thread and gives the same DRC result.
At slow the extracted int1 settles late because ``vddi`` recovers slowly from the step, as in
the settling mismatch row (``signoff/pending``).

The extracted wiring is about 210 to 225 fF on each summing node, 150 to 155 fF on each
inverter input, 283 to 309 fF on each output, 58 to 73 fF on each cascode source, 14 to 20 fF
on each cascode gate, 18 to 36 fF on each booster gate and 130 to 138 fF on each input port,
most of it to the ``vss`` shields.

Where the extraction loss goes
------------------------------

``int1_gain`` clocks int1 from the phase generator and reads each clock's inverter input
against its own autozero level. A gate change smaller than the difference between the two
centre clocks that form its reference gives a lower bound on the gain. On the drawn int1 the
lowest resolved step end reads 64.4 dB at typical, 3.1 dB below the schematic, and half P's
changes lie within the resolution (64 uV at typical, 26 uV at slow), so its figures there are
bounds. The row is met at every corner.

Copies of the extracted netlist show where this comes from. In each copy one group of Magic's
coupling capacitors inside int1 was moved to ``vss``, so that every net kept its total, and
the copy was run in ngspice at typical (layout of commit 381d51d, before the input port
shields; ``doc/design_notes.rst``, "Coupling experiments on the extracted int1"). "No
figure" is what the reading of that time gave: it refused every step end whose gate change
had its output's sign, however small the change:

========================================  =========  ====================================
Couplings moved to ``vss``                min_db     Gate readings
========================================  =========  ====================================
none                                      no figure  both step ends below the centre
                                                     clocks, about 630 uV common offset
every coupling between two signal nets    66.81 dB   as on the schematic, 70 uV offset
the booster gates' (35 fF)                no figure  offset gone, ends still below
the input ports' (157 fF)                 62.99 dB   ends on their correct sides
the switched plates' to ``fp``, ``fn``,   no figure  unchanged
``x1p``, ``x1n``, summing nodes, gates
========================================  =========  ====================================

Two groups of wiring account for the difference. Each booster gate had about 1 fF to ``p2``,
which kicks it at the start of every integration phase while it floats and moves every gate
reading by about 560 uV. The input ports had about 55 fF each to their own switched plates,
and ``inn`` also 16 fF to ``refn`` and 9.5 fF to ``vcm``, which put both step ends of each half
below its centre clocks. The drawn int1 now runs both input ports between ``vss`` shields
(Floorplan), which brings those couplings under 1.6 fF and gives the figures above. A layout
that kept the booster gates off the ``p2`` stubs removed the offset but left that reading
without a figure at every corner, so it is kept as
``design/next/int1_booster_gates_off_p2.patch`` and not drawn. The copy with every coupling
moved reads about 4 dB above the copy with only the input ports' moved, so other wiring still
costs gain at typical.

The layout fault ``tests/faults/int1_top_plate_via.patch`` draws the via under each array
column's top-plate strap on the wrong layer. ``signoff/int1.toml`` lists it as a
``[[fault]]``, and LVS catches it.
