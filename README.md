# barim

barim is a second-order, single-loop, 1-bit switched-capacitor delta-sigma modulator for the
housekeeping ADC of a power-management chip. It converts a 1 Vpp differential input over a
4 kHz band at 2 MHz (OSR 250) on IHP SG13G2 `sg13_lv` devices, from 1.08 to 1.32 V and -40 to
85 C. Both integrators use a pseudo-differential, gain-boosted class-C cascode inverter whose
cascode gates are driven by common-source boosters through refreshed level-shift capacitors.

```
           clk --> phases --> p1 p1a p2 p2a (+ complements)          ibias --> bias
 inp -+   +-----------+  x1p  +-----------+  x2p  +------------+
 inn -+-->|   int1    |------>|   int2    |------>| comparator |--> d --> dout
          +-----^-----+  x1n  +-----^-----+  x2n  +------------+
                | refp/refn         | refp/refn         |
                +-------------------+------ d, db <-----+
```

A power-on block (`cells/por.spice`) presets int1's integrating capacitors to their
common-mode charge in the first five sampling phases, so the loop starts within the 16 clocks
that the specification allows.

The loop coefficients are k1 = 0.2, a2 = 0.5 and b2 = 0.1 (`design/loop.py`, plot in
`doc/plots/loop_coefficients.png`). The design is described in `doc/design.rst`, the review
findings in `doc/design_review.rst`, and design failures in `doc/design_notes.rst`.

## Results

The table gives each transistor row of the specification at the three sign-off corners
(typical: tt, 27 C, 1.2 V; slow: ss, -40 C, 1.08 V; fast: ff, 85 C, 1.32 V), except noise,
which the specification sets at 85 C. Every figure comes from the schematic with junction
areas, on transistors. int1's schematic has no estimated wire loads since int1 was drawn; its
extracted figures are in `doc/layout.rst`. There is no model yet. Each figure was printed by
`signoff sim signoff/barim.toml BENCH --corner CORNER --samples 0` on the commit named
beside it, or on a copy that differed from it only in comments. The int1 rows were read from
the run folders of a `signoff run` of commit b1dffe7 in a clean clone, which was still running
its other benches when they were recorded.

| Row | Limit | Typical | Slow | Fast | Commit |
|---|---|---|---|---|---|
| int1_gain, worst half and step end | at least 60 dB | 66.5 dB | 61.4 dB | 61.8 dB | b1dffe7, clean-clone sign-off run |
| int1_settle, to 0.01% of the final value | at most 220 ns | 99.1 ns | 184.6 ns | 55.7 ns | b1dffe7, clean-clone sign-off run |
| int2_gain, worst half and step end | at least 60 dB | 67.6 dB | 69.2 dB | 62.0 dB | cc9e2f9 |
| stability_main, worst main loop, both phases | at least 60 deg | 72.2 deg | 63.0 deg | 67.8 deg | 3fd3307 (typical), d0b8f07 |
| stability_booster, worst booster loop | at least 45 deg | 58.3 deg | 60.2 deg | 50.3 deg | 3fd3307 (typical), d0b8f07 |
| stability_regulator, floor loops (own row) | at least 60 deg | 72 deg or more | 72 deg or more | 72 deg or more | as above |
| startup, clocks after the supply ramp | at most 16 | 10 | 15 | 10 | bda3a9d |
| noise, in band, input-referred, 85 C (estimate) | at most 12 uVrms | 19.0 uVrms, missed | 18.1 uVrms, missed | 19.9 uVrms, missed | a2f9848 with Cc1 at 1.5 pF, 18.98 uVrms at typical on 73e84f1 |

Every MOS carries the junction areas that the kit computes for its fingers since commit
73e84f1. The rows that were rerun after that change moved by at most 0.4 ns, 0.1 dB and 0.2 deg
(`doc/design_notes.rst`), so the figures above from earlier commits stand. Noise misses by
half again its limit. A copy of the design with int1 scaled by three met it (11.0, 10.5 and
11.5 uVrms) but drew 285 uW at typical, because the floor regulator sets int1's current there
and that current grows with the device width (`doc/design_notes.rst`).

The whole-modulator rows (density 0.73 to 0.77 at every corner, power at most 200 uW at
typical) were last read on the pair-supply cut: density 0.75 and 124.9 uW at typical and 0.75
at slow (commit 978e239), and 0.75 and 125.0 uW at typical after the int1 bench fixes (commit 0fc16f6). The
phase generator and comparator rows (gap, advance, d/db overlap, held decisions) are met at
all three corners and at the crossings of the ranges (`doc/crossings.rst`). The mismatch rows,
the noise row and what is not built yet are listed with their figures in
`signoff/pending`, which CI prints.

Run time: one `modulator_dc` run takes 23 to 26 CPU-minutes and one `startup` run 8 to 9
(user time of `signoff sim`, one ngspice thread), against the 10 CPU-minutes that the plan
allows a whole-modulator run. The settings that were tried to shorten them are recorded in
`doc/design_notes.rst`.

int1 is now drawn. `signoff/int1.toml` checks its layout with DRC and LVS and holds the
int1_gain and int1_settle rows on its extracted netlist at three corners. `doc/layout.rst`
describes the layout and gives those figures. `make layout` draws it, and `make drc` runs the
kit's DRC deck on it.

## Set-up and use

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 and the sign-off
command `signoff`, which is installed on the machine. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

Run the whole modulator at typical and print its density and power:

    make modulator

Run the project's own tests, then `signoff run` on every configuration in `signoff/`:

    make test

Both commands install the Python packages in `requirements.txt` first. `make bench
BENCH=int1_gain CORNER=slow` runs one bench at one corner.
