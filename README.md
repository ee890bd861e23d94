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

`doc/datasheet.rst` is the user's guide to barim, with its pins, operating conditions,
electrical characteristics and the decimator's interface. The table below gives each row of
the specification at the three sign-off corners (typical: tt, 27 C, 1.2 V; slow: ss, -40 C,
1.08 V; fast: ff, 85 C, 1.32 V), with its source: the model, the schematic (transistors with
junction areas; int1 without wire loads since it was drawn) or the extracted int1 layout.
Every figure comes from one `signoff run` of each configuration by `bash .ci/run` in a clean
clone of commit e33a1b3 with an empty HOME (the clean-clone sign-off run). signoff leaves each
report in `build/signoff/NAME/report.json` of the clone.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| int1_gain, worst half and step end | at least 60 dB | 66.6 dB | 61.3 dB | 61.7 dB | schematic |
| int1_gain on the drawn int1 | at least 60 dB | 61.5 dB | 56.0 dB, missed | 56.4 dB, missed | extracted |
| int1_settle, to 0.01% | at most 220 ns | 99.3 ns | 185.1 ns | 55.8 ns | schematic |
| int1_settle on the drawn int1 | at most 220 ns | 120.4 ns | 252.2 ns, missed | 68.7 ns | extracted |
| int1_gain_mismatch, 30 runs at slow | at least 60 dB | | 0 to 63.1 dB, 13 below, missed | | schematic |
| int1_settle_mismatch, 30 runs at slow | at most 220 ns | | 133 to 898 ns, 15 above, missed | | schematic |
| int2_gain, worst half and step end | at least 60 dB | 67.6 dB | 69.2 dB | 62.0 dB | schematic |
| stability_main, worst main loop, both phases | at least 60 deg | 72.2 deg | 63.1 deg | 67.8 deg | schematic |
| stability_booster, worst booster loop | at least 45 deg | 58.1 deg | 60.1 deg | 50.1 deg | schematic |
| stability_regulator, floor loops (own row) | at least 60 deg | 72 deg or more | 72 deg or more | 72 deg or more | schematic |
| startup, clocks after the supply ramp | at most 16 | 10 | 15 | 10 | schematic |
| density and density_typical, half-scale DC | 0.73 to 0.77 | 0.75 | 0.75 | 0.75 | schematic |
| power, typical | at most 200 uW | 125.4 uW | | | schematic |
| noise, in band, input-referred, 85 C (estimate) | at most 12 uVrms | 19.0 uVrms, missed | 18.1 uVrms, missed | 19.9 uVrms, missed | schematic |
| sndr, -6 dBFS, 4 kHz | at least 80 dB | 79.8 dB, missed | 82.7 dB | 78.6 dB, missed | model |
| sndr_stretch (gates nothing) | at least 82 dB | 79.8 dB | 82.7 dB | 78.6 dB | model |
| agreement, density of model against transistors | at most 0.02 | 0 | 0 | 0 | model and schematic |
| decimator_bench, failed words of 40 | 0 | 0 | | | logic, Icarus |
| decimator_reset, unknown bits after reset | 0 | 0 | | | logic, Icarus |
| decimator_routed, routing violations | 0 | 0 | | | stock flow |
| decimator_slack_slow and _fast, 5% derate | at least 0 ns | | 0.41 ns (hold) | 0.16 ns (hold) | stock flow |

Noise misses by half again its limit, and with it the model's SNDR at typical and fast, since
the model takes its noise from the noise bench at each corner's own temperature (17.6 uVrms at
27 C, 12.3 at -40 C, 19.9 at 85 C). A copy of the design with int1 scaled by three met the noise
row (11.0, 10.5 and 11.5 uVrms) but drew 285 uW at typical, because the floor regulator sets
int1's current there and that current grows with the device width (`doc/design_notes.rst`).
The mismatch rows, int1's extracted rows at slow, the noise row and the SNDR are listed with
their figures in `signoff/pending`, which CI prints. The phase generator and comparator rows
(gap, advance, d/db overlap, held decisions) are met at all three corners and at the
crossings of the ranges (`doc/crossings.rst`).

The model (`doc/model.rst`) is real-number SystemVerilog, fitted at each corner from the block
benches that its bench runs itself. The decimator (`rtl/decimator.sv`) is checked by a
self-checking bench on the model's bitstream and a reset test in Icarus, and taken through the
kit's stock OpenROAD flow by `flow/run.py`.

Planted faults, each a patch applied by signoff to a copy of the project:

| Fault | Row that catches it |
|---|---|
| `tests/faults/advance_from_late_tap.patch`, p1a taken from the late tap | phases_advance, every corner |
| `tests/faults/int1_autozero_unit_size.patch`, Cc1 drawn from 4.5 um units | sndr, but not judged yet: signoff judges a fault on the whole row, which misses at typical and fast without the fault, so it is kept out of the configuration and listed in `signoff/pending`; a patched copy read 78.4 dB at slow against 82.7 dB |
| `tests/faults/decimator_comb_delay_from_output.patch`, a comb delay fed from its output | decimator_bench (38 of 40 words wrong) |
| `tests/faults/int1_top_plate_via.patch`, a missing via on a capacitor plate | int1's LVS |

Run time: the clean-clone run took 105 minutes of wall time on 8 cores while another job held
two of them, against the 90 minutes that CI aims at. Its `spec` check took 86 minutes and its
`faults` check 17, of which the model fault, since taken out, took most. The runs add up to
about 400 CPU-minutes, against 240: the 60 mismatch runs take about 160 (2.6 to 2.8 minutes
each at slow), the three `agreement` runs about 22 each, the three `modulator_dc` runs about 15
each, the three `model` runs about 8 each and the three `startup` runs about 9 each (user time
of single `signoff sim` runs, one ngspice thread). The figure is an estimate from those runs.
`.ci/run` prints the user and system time of every process that it waited for. Shortening the
block benches, which the mismatch, model and agreement runs all repeat, is the next step.

int1 is drawn. `signoff/int1.toml` includes the locked `signoff/int1.limits.toml`, checks the
layout with DRC and LVS and holds the int1_gain and int1_settle rows on its extracted netlist at
three corners. `doc/layout.rst` describes the layout. `make layout` draws it, and `make drc` runs
the kit's DRC deck on it.

## Set-up and use

The project needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog, Yosys,
OpenROAD with OpenSTA, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 and the sign-off
command `signoff`, which is installed on the machine. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

Run the whole modulator at typical and print its density and power:

    make modulator

Run the project's own tests, then `signoff run` on every configuration in `signoff/`:

    make test

Both commands install the Python packages in `requirements.txt` first. `make test` runs the
configurations side by side and prints each one's log when it ends; while they run, the logs
grow in `build/logs/`. Other targets:

| Target | What it runs |
|---|---|
| `make bench BENCH=int1_gain CORNER=slow` | one bench at one corner |
| `make model` | the model bench at typical, about 8 CPU-minutes |
| `make plots` | the model bench at typical, then the datasheet's model plots |
| `make flow` | the decimator through the stock OpenROAD flow, about 2 minutes |
| `make crossings` | each block's shortest bench at the crossings of the ranges |
| `make input-cm` | `modulator_dc`'s half-scale input at typical with input common modes of 0.40 and 0.50 V, printing the density and both integrators' output common modes, about 12 CPU-minutes a run |
