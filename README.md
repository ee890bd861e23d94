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
clone of commit 80404a5 with an empty HOME (the clean-clone sign-off run), which ended
`SIGNOFF OPEN` for both configurations, except the int1_gain and drawn int1 rows. The
int1_gain rows on the schematic come from `signoff sim signoff/barim.toml int1_gain --corner
CORNER --samples 0` (and `--samples 30` at slow) on commit 1079f77, whose reading bounds a
gate change that it cannot resolve (the int1_gain runs of 1079f77); the circuit and the deck
are those of 80404a5. The drawn int1 rows come from `signoff sim signoff/int1.toml BENCH
--corner CORNER` for each of int1_gain and int1_settle on commit f758047 (the int1 runs of
f758047), whose layout no longer depends on Python's hash seed. signoff leaves each report in
`build/signoff/NAME/report.json` of the clone and each row's values in
`build/signoff/NAME/spec/values.csv`.

| Row | Limit | Typical | Slow | Fast | Worst | Source |
|---|---|---|---|---|---|---|
| int1_gain, worst half and step end | at least 60 dB | 67.5 dB | 74.0 dB | 62.2 dB | fast | schematic |
| int1_gain on the drawn int1 | at least 60 dB | 63.3 dB | 70.9 dB | 62.1 dB | fast | extracted |
| int1_settle, to 0.01% | at most 220 ns | 99.3 ns | 185.2 ns | 55.8 ns | slow | schematic |
| int1_settle on the drawn int1 | at most 220 ns | 119.5 ns | 251.1 ns, missed | 68.9 ns | slow | extracted |
| int1_gain_mismatch, 30 runs at slow | at least 60 dB | | 70.5 to 75.0 dB | | slow, sample 11 | schematic |
| int1_settle_mismatch, 30 runs at slow | at most 220 ns | | 133 to 900 ns, 15 above, missed | | slow, sample 14 | schematic |
| int2_gain, worst half and step end | at least 60 dB | 68.1 dB | 74.1 dB | 62.1 dB | fast | schematic |
| stability_main, worst main loop, both phases | at least 60 deg | 72.2 deg | 63.1 deg | 67.8 deg | slow | schematic |
| stability_booster, worst booster loop | at least 45 deg | 58.1 deg | 60.1 deg | 50.1 deg | fast | schematic |
| stability_regulator, floor loops (own row) | at least 60 deg | 72 deg or more | 72 deg or more | 72 deg or more | all | schematic |
| startup, clocks after the supply ramp | at most 16 | 10 | 15 | 10 | slow | schematic |
| density and density_typical, half-scale DC | 0.73 to 0.77 | 0.75 | 0.75 | 0.75 | all | schematic |
| power, typical | at most 200 uW | 125.4 uW | | | typical | schematic |
| noise, in band, input-referred, 85 C (estimate) | at most 12 uVrms | 18.3 uVrms, missed | 17.4 uVrms, missed | 19.2 uVrms, missed | fast | schematic |
| sndr, -6 dBFS, 4 kHz | at least 80 dB | 80.0 dB | 83.3 dB | 79.1 dB, missed | fast | model |
| sndr_stretch (gates nothing) | at least 82 dB | 80.0 dB | 83.3 dB | 79.1 dB | fast | model |
| agreement, density of model against transistors | at most 0.02 | 0 | 0 | 0 | all | model and schematic |
| decimator_bench, failed words of 40 | 0 | 0 | | | | logic, Icarus |
| decimator_reset, unknown bits after reset | 0 | 0 | | | | logic, Icarus |
| decimator_routed, routing violations | 0 | 0 | | | | stock flow |
| decimator_slack_slow and _fast, 5% derate | at least 0 ns | | 0.41 ns (hold) | 0.16 ns (hold) | fast | stock flow |

`int1_gain` clocks int1 from the phase generator, as barim clocks it, and reads each clock's
inverter input against its own autozero level at the end of an integration phase stretched
by 0.5 us, less the trip point's move with `vddi`. A gate change smaller than the difference
between the two centre clocks that form its reference has no resolved sign, and gives a lower
bound on the gain, from its size and that difference together. `int2_gain` still reads each
step end against a centre clock after a 4 us stretch (`doc/design_notes.rst`). The drawn int1
meets its gain row at every corner. At slow half N sets the figure, and half P's changes (3 and
7 uV) lie within its centre clocks' 26 uV difference. At typical the figure is half P's bound,
whose centre clocks differ by 64 uV there; the lowest resolved end reads 64.4 dB, 3.1 dB below
the schematic. Copies of the extracted netlist trace that difference to the wiring on the
input ports and on the booster gates, and three layout attempts are recorded; the drawn int1
has its input ports shielded (`doc/layout.rst`, Where the extraction loss goes).

The noise row misses, and with it the model's SNDR at fast, since the model takes its noise
from the noise bench at each corner's own temperature. The noise bench now counts each term
once (18.3, 17.4 and 19.2 uVrms against 19.0, 18.1 and 19.9 before). A copy with the budget's
capacitors (Cs1 3 pF, Ci1 15.2 pF, Cc1 6.1 pF, refresh capacitors tripled) read 9.3, 8.8 and
9.7 uVrms but settled in 1248 ns at slow, because the unregulated `vddi` recovers slowly from
the larger step. The same recovery sets the settling mismatch row and int1's extracted
settling at slow. A regulated pair supply for both integrators is kept in
`design/next/regulated_pair_supply.patch`: on the schematic block benches it met every row
that the cells meet, and settled four mismatch samples at slow in 172 to 181 ns, but int1's
layout does not draw it yet and the whole modulator was run on it at typical only
(`doc/design_notes.rst`, Regulated pair supply). The open rows are listed with their figures
in `signoff/pending`, which CI prints. The phase generator and comparator rows (gap, advance,
d/db overlap, held decisions) are met at all three corners and at the crossings of the ranges
(`doc/crossings.rst`).

The model (`doc/model.rst`) is real-number SystemVerilog, fitted at each corner from the block
benches that its bench runs itself. The decimator (`rtl/decimator.sv`) is checked by a
self-checking bench on the model's bitstream and a reset test in Icarus, and taken through the
kit's stock OpenROAD flow by `flow/run.py`.

Planted faults, each a patch applied by signoff to a copy of the project:

| Fault | Row that catches it |
|---|---|
| `tests/faults/advance_from_late_tap.patch`, p1a taken from the late tap | phases_advance, every corner |
| `tests/faults/int1_autozero_unit_size.patch`, Cc1 drawn from 4.5 um units | sndr, but not judged yet: signoff judges a fault on the whole row, which misses at fast without the fault, so it is kept out of the configuration and listed in `signoff/pending`; a patched copy read 78.4 dB at slow against 82.7 dB |
| `tests/faults/decimator_comb_delay_from_output.patch`, a comb delay fed from its output | decimator_bench (38 of 40 words wrong) |
| `tests/faults/int1_top_plate_via.patch`, a missing via on a capacitor plate | int1's LVS |

Run time: the clean-clone run took 117 minutes of wall time on 8 cores (7035 s, `.ci/run`'s
own count) and printed 724.7 CPU-minutes of user time and 2.8 of system time, the sum over every run that signoff
made. That is above the 90 minutes that CI aims at, close to its 120-minute limit, and three times
the 240 CPU-minutes that would keep CI within that limit on two cores. Every bench ran about
twice as long as in the clean-clone run of commit 3b95df1 (55 minutes of wall time, 345
CPU-minutes), the unchanged `modulator_dc` deck included, so the machine was slower during
this run. From its folders' file times, on one ngspice thread
each beside the other runs, the 33 schematic `int1_gain` runs took 4 to 10 minutes, the `int1_settle` runs 2.8 to 6.3 minutes, each `modulator_dc` run about 32
minutes, each `startup` run about 10 and each `agreement` run (which simulates the block
benches and the `modulator_dc` deck itself) about 46 minutes. `int1_gain` clocks int1 from the phase generator,
and its deck's tolerance stages are set for cost (`doc/bench_cost.rst`).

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

It takes about 15 minutes on one core and prints nothing until it ends; ngspice's log grows
in `build/signoff/barim/spec/modulator_dc/typical/run.log`.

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
