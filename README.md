# bawosc

bawosc is a duty-cycled 2.53 GHz BAW reference oscillator IP in IHP SG13G2
for a body-area radio. On every wake it goes from the enable edge to within
1 dB of its final amplitude in less than 2 us. A complementary cross-coupled
pair sustains an off-chip BAW resonator, with its NMOS and PMOS pairs sharing
one tail current. The tail runs at three times its nominal current from the
enable edge until a peak detector sees the amplitude, and a small sequencer
then drops it to nominal and raises READY.

```
 IREF ──► bawosc_bias ──VT, VTB──► bawosc_core ◄──────── XP ──┐
 EN ────► (mirror,     ──VBN─────► (NMOS and PMOS            │ BAW
 BOOST ─►  switches)                pairs, tail)             │ (BVD)
          VT ───────────────────► bawosc_det ◄────── XN ─────┤
 DET_EN ────────────────────────► (AC-coupled       ─────────┼──► DET
                                   followers, comparator)    │
          VT ───────────────────► bawosc_buf ◄──── XP, XN ───┘
                                  (reference-biased
                                   inverters)        ──► CLK, CLKB
 CLK32, EN, DET ──► bawosc_seq (SystemVerilog) ──► BOOST, DET_EN, READY, TIMEOUT
```

## Results

The figures below come from one `.ci/run` on a clean clone at commit
5d5cc34 (run 14 of the run record ci_time in doc/runs), in its `signoff run`
of signoff/bawosc.toml, signoff/bawosc_core.toml and
signoff/bawosc_bias.toml. The core and the bias are drawn and extracted,
and the top-level benches (wake, supply, standby, pushing, noise, duty, the
buffer benches, core_gm and pad_load) simulate the merged copies of their
extracted netlists, with the detector and the buffer as schematics. The
sign-off prints "on the schematic" for these rows because the merged copies
are given as the cells' netlists. The detector benches (det_trip,
det_sinks) run on the detector's schematic and are marked so. Only
model_agreement comes from the Verilog-A model, whose start-up the model
bench sets beside that of its own transistor wake on the same netlists,
halted at 1.8 us. The wakes end at 2.2 us. The supply, duty and pushing
benches start at the enabled operating point and seed the resonator 1 ns
in, with the seed of no envelope drift from benches/seeds.spice. The table
gives each row of the specification, then the project's own rows.

| Row | Limit | typ | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| amplitude (mV peak, differential) | at least 300 | 544.2 | 447.1 | 503.5 | extracted core and bias | met |
| startup (us) | at most 2.0 | 0.888 | 1.041 | 1.006 | extracted core and bias | met |
| supply_current (mA) | at most 0.75 | 0.7351 | | | extracted core and bias, settled | met; the plan's 0.675 mA is missed (pending supply_budget) |
| standby_current (nA) | at most 100 | | | 87.4 | extracted core and bias | met |
| duty_cycle (%) | 45 to 55 | 49.70 | 49.51 | 50.15 | extracted core and bias | met |
| duty_cycle_mismatch (%, 20 samples) | 45 to 55 | 49.12 to 49.94 | 48.71 to 49.74 | 49.64 to 50.72 | extracted core and bias | met |
| pushing (ppm from 1.2 V) | at most 200 | 8.5 | | | extracted core and bias | met |
| model_agreement (%) | at most 15 | 1.05 (model 0.879 us, transistors 0.888 us) | | | Verilog-A model against the extracted core and bias | met |
| phase_noise (dBc/Hz, estimate) | at most -115 (stretch) | -123.4 | -124.1 | -122.6 | extracted core and bias | met |
| function_typical (GHz) | 2.5275 to 2.5325 | 2.52919 | | | extracted core and bias | met |
| function (GHz) | 2.5174 to 2.5427 | 2.52919 | 2.52907 | 2.52928 | extracted core and bias | met |
| core_stability (mV) | at most 5 | 0.00003 | 0.00003 | 0.00001 | extracted core and bias | met |
| buffer_stability (deg) | at least 45 | 81.3 | 77.7 | 80.6 | extracted core and bias | met |
| buffer_startup (ns) | at most 100 | 70.5 | 97.3 | 54.4 | extracted core and bias | met |
| logic_bench, logic_reset (failures, unknowns) | 0 | 0, 0 | | | RTL | met |
| logic_setup_slack, logic_hold_slack (ns) | at least 0 | 4.98, 0.097 | | | routed sequencer | met (slow and fast in one flow) |
| logic_route (violations) | 0 | 0 | | | routed sequencer | met |
| g_boost_ratio (fitted G at boost over nominal) | at least 1.5 | 2.058 | 1.745 | 2.116 | fit on the extracted core and bias | met |
| core_margin (G/Gcrit, nominal) | at least 1.5 | 1.859 | 1.922 | 1.581 | extracted core and bias, real detector and buffer on the pads | met |
| pad_load_share (detector and buffer conductance over Gcrit) | at most 0.10 | | | 0.091 | extracted core and bias | met |
| det_threshold (mV) | 340 to 460 | 401.8 | 387.0 | 421.0 | schematic | met |
| det_threshold_mismatch (mV, 20 samples) | 340 to 460 | 366.9 to 429.3 | | | schematic | met |
| det_false_trip, det_false_trip_mismatch | 0 | 0, 0 in 20 samples | 0 | 0 | schematic | met |
| det_current (uA) | at most 40 | 24.4 | 22.8 | 26.0 | schematic | met |
| det_headroom, det_headroom_enable, det_headroom_driven (mV) | at least 150 | 269, 269, 322 | 251, 251, 303 | 280, 280, 331 | schematic | met |
| det_headroom_boosted (mV) | at least 150 | 269.0 | 247.6 | 281.0 | extracted core and bias | met |
| buffer_swing (% of VDD) | at least 80 | 101.9 | 90.3 | 99.0 | extracted core and bias | met |
| wake_settling (%, final 100 ns against 200 ns earlier) | at most 1 | 0.0007 | 0.004 | 0.008 | extracted core and bias | met |
| pushing_settling (%) | at most 1 | 0.081 | | | extracted core and bias | met |
| supply_settling (%) | at most 1 | 0.014 | | | extracted core and bias | met |
| duty_settling (%) | at most 1 | 0.014 | 0.005 | 0.006 | extracted core and bias | met |
| duty_settling_mismatch (%, 20 samples) | at most 1 | 0.005 to 0.45 | 0.005 to 0.52 | 0.023 to 0.47 | extracted core and bias | met |
| standby_current_mismatch (nA, 20 samples) | at most 100 | | | 83.1 to 92.1 | extracted core and bias | met |
| lub_violations, wide_space_violations | 0 | 0, 0 | | | drawn core and bias | met |
| core_margin of bawosc_core.toml (G/Gcrit) | at least 1.5 | 1.786 | 1.848 | 1.521 | Magic's flat netlist, bench bias, measured pad loads | met |
| pair_symmetry, pair_net_spread of bawosc_core.toml (fF) | at most 0.05, 0.1 | 0.027, 0.078 | | | extracted core | met |
| tail_nominal, tail_boost of bawosc_bias.toml (uA) | 215 to 285, 600 to 900 | 229.9, 669.4 | 220.1, 643.1 | 237.6, 682.2 | extracted bias | met |

Both drawn cells pass DRC, LVS and extraction in their own configurations.
The last line of each of the three `signoff run`s in run 14 is SIGNOFF PASS,
with the four planted faults caught. The whole run took 22.0 min wall and
137.9 CPU-min on 8 cores, against the project's aims of 30 min and
180 CPU-min. Run 15, at commit 332742f after the documents were brought up
to date, printed the same figures in 21.9 min and 142.9 CPU-min. Within 10 % of their limits sit the supply current at typ
(0.7351 mA), buffer_startup at slow (97.3 ns), core_margin at fast (1.581,
and 1.521 on the flat netlist), pad_load_share at fast (0.091) and the
worst standby sample (92.1 nA). signoff/pending, which CI prints, holds two
review records that miss their aim, the plan's 0.675 mA supply budget
(missed in three recorded attempts, run record buffer_power), the buffer
swing under mismatch at the slow crossing with best-case passives (74.48 %
in the worst of 20 samples, run record buffer_swing), the 15 fF stand-ins
left in the noise and core_stability benches, the unsettled supply points
of the datasheet grid, the plan's binding G/Gcrit case at ff, 1.08 V,
85 C, which CI does not judge, mismatch at the passive crossings for the
detector,
five deck measurements without a known-answer test, and the layout rule
script's ties.

## Use

The project needs these tools on PATH: `signoff` (the sign-off command),
ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Magic and Netgen
(which `signoff` runs for extraction and LVS), KLayout's Python module
(`$PYTHON_EXE`, or the `klayout` package that CI installs from PyPI), Icarus
Verilog, OpenVAF, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Yosys, and
Python 3 with pytest, NumPy and (for the datasheet plots only) Matplotlib.

| Command            | What it does                                                         |
|--------------------|----------------------------------------------------------------------|
| `make`             | the typical wake, printing start-up, amplitude and frequency         |
| `make test`        | the tests that CI runs: pytest and `signoff run -v` on each configuration in signoff/ side by side, then signoff/pending |
| `make layout`      | draws bawosc_core and bawosc_bias into build/gds/                    |
| `make extracted`   | extracts both cells and writes the merged copies that the top-level benches simulate |
| `make layout-rules`| the project's own LU.b and wide-line spacing measure on both cells   |
| `make layout-png`  | the layout plots in doc/img/                                         |
| `make seeds`       | the settled seeds of the duty and pushing benches, into benches/seeds.spice |
| `make crossings`   | each block's shortest bench at the crossings of the ranges, into doc/runs/ |
| `make records`     | the long review runs, written to doc/runs/ (`record-lm` and `record-r6` as well) |
| `make model`       | compiles the Verilog-A models in model/ with OpenVAF into build/model/ |
| `make record-buffer-swing CHANGE="..."` | the buffer's swing at slow and at the slow crossing with best-case passives, each under mismatch too, with supply, start and loop, into doc/runs/buffer_swing.txt |
| `make record-current-split` | each block's and each buffer stage's supply current on the settled oscillator at the three corners, into doc/runs/current_split.txt |
| `make record-model-agreement` | the model bench at typ, slow and fast, into doc/runs/model_agreement.txt |
| `make record-model-seeds` | model start-up over 1000 kT/C seeds at typ, into doc/runs/model_seeds.txt |
| `make datasheet`   | wake, supply and model start-up at nine supply and temperature combinations, into doc/runs/datasheet.txt |
| `make datasheet-plots` | the datasheet's curves in doc/img/ from that record                 |

`signoff run signoff/bawosc.toml` is the project's sign-off. Its last line
is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in signoff/pending, which lists every
figure not yet met and every part not yet built. The drawn cells have their
own configurations, signoff/bawosc_core.toml and signoff/bawosc_bias.toml,
which add DRC, LVS and extraction.

## Contents

| Folder    | Contents                                                                 |
|-----------|--------------------------------------------------------------------------|
| cells/    | the four analog blocks and the analog top level, hand-written SPICE     |
| layout/   | the klayout.db script that draws the core and the bias                   |
| model/    | Verilog-A models of the amplifier and the detector                       |
| rtl/      | the sequencer                                                            |
| verif/    | the sequencer's self-checking testbench and reset test                   |
| benches/  | ngspice testbenches, the BVD resonator and the bench reference           |
| flow/     | the sequencer's OpenROAD flow settings and timing script                 |
| scripts/  | measurements, layout rules, the merge of extracted netlists, records and plots |
| signoff/  | the sign-off configurations, the locked limits and the pending list      |
| tests/    | pytest tests, their cases and fixtures, and planted faults               |
| doc/      | datasheet, design review, design failures and run records                |
