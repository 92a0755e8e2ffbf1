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

RESULTS_TABLE

## Use

The project needs these tools on PATH: `signoff` (the sign-off command),
ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog,
OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, Yosys, Python 3 with
pytest, NumPy and (for the datasheet plots only) Matplotlib.

| Command        | What it does                                                             |
|----------------|--------------------------------------------------------------------------|
| `make`         | the typical wake, printing start-up, amplitude and frequency             |
| `make test`    | the tests that CI runs: pytest, then `signoff run` on each configuration in signoff/, then signoff/pending |
| `make records` | the long review runs, written to doc/runs/ (`record-lm` and `record-r6` as well) |

`signoff run signoff/bawosc.toml` is the project's sign-off. Its last line
is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in signoff/pending, which lists every
figure not yet met and every part not yet built.

## Contents

| Folder    | Contents                                                                 |
|-----------|--------------------------------------------------------------------------|
| cells/    | the four analog blocks and the analog top level, hand-written SPICE     |
| rtl/      | the sequencer                                                            |
| verif/    | the sequencer's self-checking testbench and reset test                   |
| benches/  | ngspice testbenches, the BVD resonator and the bench reference           |
| flow/     | the sequencer's OpenROAD flow settings and timing script                 |
| scripts/  | measurements (envelope, 1 dB band, duty, pushing), records and plots    |
| signoff/  | the sign-off configuration, the locked limits and the pending list       |
| tests/    | pytest tests and planted faults                                          |
| doc/      | datasheet, design review, design failures and run records                |
