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
a089da0 (run 11 of the run record ci_time in doc/runs), in its `signoff run`
of signoff/bawosc.toml, signoff/bawosc_core.toml and
signoff/bawosc_bias.toml. The core and the bias are drawn and extracted,
and the top-level benches (wake, supply, standby, pushing, noise, duty and
the buffer benches) simulate the merged copies of their extracted netlists,
with the detector and the buffer as schematics. The sign-off prints "on the
schematic" for these rows because the merged copies are given as the
cells' netlists. The detector benches (det_trip, det_sinks) run on the
detector's schematic and are marked so. Only model_agreement comes from the
Verilog-A model, whose start-up the model bench sets beside that of its own
transistor wake on the same netlists, halted at 1.8 us. The wakes end at
2.2 us. The duty and pushing benches start at the enabled operating point
and seed the resonator 1 ns in, with the seed of no envelope drift from
benches/seeds.spice. The table gives each row of the specification, then
the project's own rows.

| Row | Limit | typ | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| amplitude (mV peak, differential) | at least 300 | 481.7 | 398.2 | 420.5 | extracted core and bias | met |
| startup (us) | at most 2.0 | 0.950 | 1.088 | 1.141 | extracted core and bias | met |
| supply_current (mA) | at most 0.75 | 0.743 | | | extracted core and bias | met as read, 300 to 400 ns after its seed; a settled wake draws 0.7706 (pending supply_settled) |
| standby_current (nA) | at most 100 | | | 99.0 | extracted core and bias | met |
| duty_cycle (%) | 45 to 55 | 50.31 | 49.31 | 51.04 | extracted core and bias | met |
| duty_cycle_mismatch (%, 20 samples) | 45 to 55 | 50.10 to 50.58 | 48.72 to 49.46 | 50.76 to 51.42 | extracted core and bias | met |
| pushing (ppm) | at most 200 | 4.4 | | | extracted core and bias | met |
| model_agreement (%) | at most 15 | 1.01 (model 0.940 us, transistors 0.950 us) | | | Verilog-A model against the extracted core and bias | met |
| phase_noise (dBc/Hz, estimate) | at most -115 (stretch) | -123.4 | -124.1 | -122.6 | extracted core and bias | met |
| function_typical (GHz) | 2.5275 to 2.5325 | 2.52934 | | | extracted core and bias | met |
| function (GHz) | 2.5174 to 2.5427 | 2.52934 | 2.52926 | 2.52940 | extracted core and bias | met |
| core_stability (mV) | at most 5 | 0.00003 | 0.00003 | 0.00001 | extracted core and bias | met |
| buffer_stability (deg) | at least 45 | 86.0 | 80.9 | 84.8 | extracted core and bias | met |
| buffer_startup (ns) | at most 100 | 66.4 | 92.4 | 46.6 | extracted core and bias | met |
| logic_bench, logic_reset (failures, unknowns) | 0 | 0, 0 | | | RTL | met |
| logic_setup_slack, logic_hold_slack (ns) | at least 0 | 4.98, 0.097 | | | routed sequencer | met (slow and fast in one flow) |
| logic_route (violations) | 0 | 0 | | | routed sequencer | met |
| g_boost_ratio (fitted G at boost over nominal) | at least 1.5 | 2.150 | 1.802 | 2.242 | fit on the extracted core and bias | met |
| core_margin (G/Gcrit, nominal) | at least 1.5 | 1.972 | 2.034 | 1.703 | extracted core and bias, 15 fF stand-ins on the pads | met; about 1.42 at fast with the real loads (pending core_margin_loads) |
| det_threshold (mV) | 340 to 460 | 401.8 | 387.0 | 421.0 | schematic | met |
| det_threshold_mismatch (mV, 20 samples) | 340 to 460 | 366.9 to 429.3 | | | schematic | met |
| det_false_trip, det_false_trip_mismatch | 0 | 0, 0 in 20 samples | 0 | 0 | schematic | met |
| det_current (uA) | at most 40 | 24.4 | 22.8 | 26.0 | schematic | met |
| det_headroom, det_headroom_enable, det_headroom_driven (mV) | at least 150 | 269, 269, 322 | 251, 251, 303 | 280, 280, 331 | schematic | met |
| det_headroom_boosted (mV) | at least 150 | 269.0 | 247.6 | 281.0 | extracted core and bias | met |
| buffer_swing (% of VDD) | at least 80 | 102.7 | 92.5 | 99.7 | extracted core and bias | met |
| wake_settling (%, final 100 ns against 200 ns earlier) | at most 1 | 0.002 | 0.008 | 0.078 | extracted core and bias | met |
| pushing_settling (%) | at most 1 | 0.024 | | | extracted core and bias | met |
| duty_settling (%) | at most 1 | 0.0009 | 0.0010 | 0.0015 | extracted core and bias | met |
| duty_settling_mismatch (%, 20 samples) | at most 1 | 0.025 to 0.49 | 0.008 to 0.54 | 0.023 to 0.57 | extracted core and bias | met |
| lub_violations, wide_space_violations | 0 | 0, 0 | | | drawn core and bias | met |
| core_margin of bawosc_core.toml (G/Gcrit) | at least 1.5 | 1.897 | 1.957 | 1.641 | Magic's flat netlist, bench bias | met |
| pair_symmetry, pair_net_spread of bawosc_core.toml (fF) | at most 0.05, 0.1 | 0.027, 0.078 | | | extracted core | met |
| tail_nominal, tail_boost of bawosc_bias.toml (uA) | 215 to 285, 600 to 900 | 229.9, 669.4 | 220.1, 643.1 | 237.6, 682.2 | extracted bias | met |

Both drawn cells pass DRC, LVS and extraction in their own configurations.
The last line of each of the three `signoff run`s in run 11 is SIGNOFF PASS,
with the four planted faults caught. The whole run took 23.4 min wall and
149.9 CPU-min on 8 cores, against the project's aims of 30 min and
180 CPU-min. Runs 9 and 10 of the same earlier work differed by 13 %, and
run 11 stays within both aims with that spread added. Run 12, at commit
a495028 after the documents were brought up to date, printed the same
figures in 23.0 min and 147.2 CPU-min. signoff/pending,
which CI prints, still holds two
review records that miss their aim and the findings of the design review
of the landed design that are not built yet: the supply current on a
settled oscillator (0.7706 mA in a settled typical wake, above the 0.75 mA
limit, while the supply bench reads 0.743 mA early), the core's margin
with the real detector and buffer on the pads (about 1.42 at fast), the
standby margin, mismatch at the passive crossings, five deck measurements
without a known-answer test, and the layout rule script's ties. The
standby current at fast (99.0 nA) and the supply current at typ (0.743 mA)
sit within 10 % of their limits.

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
| `make record-buffer-swing CHANGE="..."` | the buffer's swing at slow under mismatch and at the slow crossing with best-case passives, with supply, start and loop, into doc/runs/buffer_swing.txt |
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
