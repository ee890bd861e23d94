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
specification sets at 85 C. Nothing is extracted yet, and there is no model yet. Each was
printed by the command in its row, with `--samples 0` to leave out the mismatch samples.

| Row | Limit | Typical | Run |
|---|---|---|---|
| int1_gain, worst half and step end | at least 60 dB | 66.4 dB | `signoff sim signoff/barim.toml int1_gain --corner typical --samples 0` |
| int1_settle, to 0.01% of the final value | at most 220 ns | 193.9 ns | `signoff sim signoff/barim.toml int1_settle --corner typical --samples 0` |
| int2_gain, worst half and step end | at least 60 dB | 60.56 dB | `signoff sim signoff/barim.toml int2_gain --corner typical --samples 0` |
| stability_main, worst main loop, both phases | at least 60 deg | 70.5 deg | `signoff sim signoff/barim.toml stability --corner typical --samples 0` |
| stability_booster, worst booster loop | at least 45 deg | 37.7 deg (int2 PMOS booster, sampling phase), missed | same run |
| startup, clocks after the supply ramp | at most 16 | 16 | `signoff sim signoff/barim.toml startup --corner typical --samples 0` |
| density_typical and density, half-scale DC | 0.73 to 0.77 | 0.75 | `signoff sim signoff/barim.toml modulator_dc --corner typical --samples 0` |
| power | at most 200 uW | 38.9 uW | same run |
| noise, in band, input-referred, 85 C (estimate) | at most 12 uVrms | 25.4 uVrms, missed | `signoff sim signoff/barim.toml noise --corner typical --samples 0` |

The slow and fast corners, the mismatch rows and what is not built yet are listed with
their figures in `signoff/pending`, which CI prints. `signoff run` prints every figure it
measured at every corner.

Run time: one `modulator_dc` run at typical takes 23 to 26.5 CPU-minutes and one `startup`
run 9.9 CPU-minutes (user time of `time signoff sim signoff/barim.toml BENCH --corner
typical --samples 0`, one ngspice thread), against the 10 CPU-minutes that the plan allows a
whole-modulator run. The settings that were tried to shorten them are recorded in
`doc/design_notes.rst`.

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
