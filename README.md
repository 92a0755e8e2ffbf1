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
                                  bawosc_buf ◄──── XP, XN ───┘
                                  (self-biased inverters) ──► CLK, CLKB
 CLK32, EN, DET ──► bawosc_seq (SystemVerilog) ──► BOOST, DET_EN, READY, TIMEOUT
```

## Results

All figures come from the schematic, in one `signoff run signoff/bawosc.toml
-j 7` at commit f3bb86f (run record r6_cpu_time in doc/runs), except the
slow mismatch row, which comes from `signoff sim signoff/bawosc.toml duty
--corner slow --samples 20` at the same circuit, and det_headroom_boosted,
which comes from `signoff sim signoff/bawosc.toml wake` at each corner
after its window was corrected (every other wake figure of those runs
equals the sign-off run's). No layout is drawn yet, so
no figure comes from an extracted netlist. The table gives each row of the
specification, then the project's own rows.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| amplitude (mV peak, differential) | at least 300 | 510.9 | 410.9 | 476.5 | met, schematic only |
| startup (us) | at most 2.0 | 0.938 | 1.128 | 1.084 | met, schematic only |
| supply_current (mA) | at most 0.75 | 0.683 | | | met |
| standby_current (nA) | at most 100 | | | 74.3 | met |
| duty_cycle (%) | 45 to 55 | 50.63 | 52.13 | 50.48 | met |
| duty_cycle_mismatch (%, 20 samples) | 45 to 55 | 49.79 to 51.74 | | | met |
| pushing (ppm) | at most 200 | 13.8 | | | met, schematic only |
| model_agreement (%) | at most 15 | | | | not built, pending |
| phase_noise (dBc/Hz, estimate) | at most -115 (stretch) | -123.3 | -124.1 | -122.6 | met |
| function_typical (GHz) | 2.5275 to 2.5325 | 2.52943 | | | met |
| function (GHz) | 2.5174 to 2.5427 | 2.52943 | 2.52930 | 2.52950 | met |
| core_stability (mV) | at most 5 | 7e-10 | 1e-9 | 1.4e-9 | met |
| buffer_stability (deg) | at least 45 | 68.2 | 67.2 | 69.1 | met |
| buffer_startup (ns) | at most 100 | 23.1 | 28.0 | 21.5 | met |
| logic_bench, logic_reset (failures, unknowns) | 0 | 0, 0 | | | met |
| logic_setup_slack, logic_hold_slack (ns) | at least 0 | 4.98, 0.097 | | | met (slow and fast in one flow) |
| logic_route (violations) | 0 | 0 | | | met |
| core_margin (G/Gcrit, nominal) | at least 1.5 | 1.958 | 2.020 | 1.692 | met |
| det_threshold (mV) | 340 to 460 | 401.1 | 386.3 | 420.3 | met |
| det_false_trip | 0 | 0 | 0 | 0 | met |
| det_current (uA) | at most 40 | 24.6 | 23.2 | 26.1 | met |
| det_headroom, det_headroom_driven (mV) | at least 150 | 261, 315 | 239, 296 | 273, 323 | met |
| det_headroom_boosted (mV) | at least 150 | 254.8 | 219.4 | 272.4 | met |
| buffer_swing (% of VDD) | at least 80 | 103.9 | 59.5 | 101.9 | missed at slow, pending |
| duty_cycle_mismatch_slow (%, 20 samples) | 45 to 55 | | 37.75 to 70.57 (16 of 20 outside) | | missed, pending |

The last line of `signoff run` is SIGNOFF OPEN while every miss stands in
signoff/pending. Only SIGNOFF PASS is signed off, and this IP is not.

## Use

The project needs these tools on PATH: `signoff` (the sign-off command),
ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Magic and Netgen
(which `signoff` runs for extraction and LVS), KLayout's Python module
(`$PYTHON_EXE`, or the `klayout` package that CI installs from PyPI), Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Yosys, and
Python 3 with pytest, NumPy and (for the datasheet plots only) Matplotlib.

| Command            | What it does                                                         |
|--------------------|----------------------------------------------------------------------|
| `make`             | the typical wake, printing start-up, amplitude and frequency         |
| `make test`        | the tests that CI runs: pytest, then `signoff run` on each configuration in signoff/, then signoff/pending |
| `make layout`      | draws bawosc_core and bawosc_bias into build/gds/                    |
| `make extracted`   | extracts both cells and writes the merged copies that the top-level benches simulate |
| `make layout-rules`| the project's own LU.b and wide-line spacing measure on both cells   |
| `make layout-png`  | the layout plots in doc/img/                                         |
| `make crossings`   | each block's shortest bench at the crossings of the ranges, into doc/runs/ |
| `make records`     | the long review runs, written to doc/runs/ (`record-lm` and `record-r6` as well) |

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
| rtl/      | the sequencer                                                            |
| verif/    | the sequencer's self-checking testbench and reset test                   |
| benches/  | ngspice testbenches, the BVD resonator and the bench reference           |
| flow/     | the sequencer's OpenROAD flow settings and timing script                 |
| scripts/  | measurements, layout rules, the merge of extracted netlists, records and plots |
| signoff/  | the sign-off configurations, the locked limits and the pending list      |
| tests/    | pytest tests, their cases and fixtures, and planted faults               |
| doc/      | datasheet, design review, design failures and run records                |
