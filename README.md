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

Every figure below is from the schematic with junction areas and estimated wire loads, on
transistors, at the typical corner (tt, 27 C, 1.2 V). Nothing is extracted yet, and there is
no model yet.

| Figure | Limit | Value | Run |
|---|---|---|---|
| Ones density at half-scale DC (modulator_dc) | 0.73 to 0.77 | 0.75 | `signoff sim signoff/barim.toml modulator_dc --corner typical` |
| Supply power (modulator_dc) | at most 200 uW | 38.9 uW | same run |

Run time: one `modulator_dc` run at typical takes 23 CPU-minutes and one `startup` run
9.9 CPU-minutes (user time of `time signoff sim signoff/barim.toml BENCH --corner typical
--samples 0`), against 10 minutes for each. The settings that were tried to shorten them are
recorded in `doc/design_notes.rst`.

The other rows of the specification, and the corners, are listed with their state in
`signoff/pending`, which CI prints. `signoff run` prints every figure it measured.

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
