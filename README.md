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

The loop coefficients are k1 = 0.2, a2 = 0.5 and b2 = 0.1 (`design/loop.py`, plot in
`doc/plots/loop_coefficients.png`). The design is described in `doc/design.rst`, the review
findings in `doc/design_review.rst`, and design failures in `doc/design_notes.rst`.

## Results

Every figure below comes from the schematic with junction areas and estimated wire loads,
on transistors, at the typical corner (tt, 27 C, 1.2 V), except noise, which the
specification sets at 85 C. Nothing was extracted in that run, and there is no model yet. The figures
are those of one `signoff run signoff/barim.toml` in a clean clone of commit 2d6907f, read
from its run folders (`build/signoff/barim/spec/BENCH/typical`). You can print any one of
them with `signoff sim signoff/barim.toml BENCH --corner typical --samples 0`.

| Row | Bench | Limit | Typical |
|---|---|---|---|
| int1_gain, worst half and step end | int1_gain | at least 60 dB | 57.6 dB, missed |
| int1_settle, to 0.01% of the final value | int1_settle | at most 220 ns | 102.2 ns |
| int2_gain, worst half and step end | int2_gain | at least 60 dB | 66.8 dB |
| stability_main, worst main loop, both phases | stability | at least 60 deg | 71.6 deg |
| stability_booster, worst booster loop | stability | at least 45 deg | 45.5 deg |
| stability_regulator, floor loops (own row) | stability | at least 60 deg | 72 deg or more |
| startup, clocks after the supply ramp | startup | at most 16 | 14 |
| density_typical and density, half-scale DC | modulator_dc | 0.73 to 0.77 | 0.75 |
| power | modulator_dc | at most 200 uW | 124.9 uW |
| noise, in band, input-referred, 85 C (estimate) | noise | at most 12 uVrms | 23.1 uVrms, missed |

In that run `modulator_dc` stopped at slow with "timestep too small" on the bench's clock
node, so `density` had no value there. Its clock is now a plain pulse source that starts after
the supply ramp, which gives 0.75 at slow and typical (`doc/design_notes.rst`); its fast corner
has not yet run to the end with that clock.

The decision rows of the phase generator and comparator (gap, advance, d/db overlap, held
decisions) are met at all three corners in that run, and so is the floor-loop row. The slow
and fast corners of the other rows, the mismatch rows and what is not built yet are listed
with their figures in `signoff/pending`, which CI prints.

Run time: in that run the spec check took 3155 s of wall time on 8 cores, and the whole of
`.ci/run` about 51 minutes. One `modulator_dc` run takes 23 to 26 CPU-minutes and one
`startup` run about 10 (user time of `time signoff sim signoff/barim.toml BENCH --corner
typical --samples 0`, one ngspice thread), against the 10 CPU-minutes that the plan allows a
whole-modulator run. The settings that were tried to shorten them are recorded in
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
