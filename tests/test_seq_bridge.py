# ----------------------------------------------------------------------------
# test_seq_bridge.py: the sequencer through the wake bench's bridges
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "rtl" / "bawosc_seq.vvp"
PERIOD = 31.25e-9
ENABLE = 20e-9
FIRST_EDGE = 7e-9


def run_sequencer(tmp_path, det_source):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not VVP.exists():
        pytest.fail(f"{VVP} is not built (make rtl)")
    bench = (ROOT / "benches" / "seq.spice").read_text().replace("$ROOT", str(ROOT))
    deck = tmp_path / "seq.sp"
    deck.write_text(f"""sequencer through its bridges
.param vdd=1.2
{bench}
Vclock  clk0  0     pulse(0 1.2 {FIRST_EDGE} 100p 100p 15.525n {PERIOD})
Rclock  clk0  clk   100
Venable en0   0     pwl(0 0 {ENABLE} 0 {ENABLE + 100e-12} 1.2)
Ren     en0   en    1k
{det_source}
Rdet    det0  det   1k
Vhalf   half  0     0.6
Xseq    clk en det boost det_en ready timeout vdd bench_seq
Vsup    vdd   0     1.2
.tran 10p 3.2u
.control
run
meas tran armed   when v(det_en)=v(half) rise=1
meas tran release when v(boost)=v(half) fall=1
meas tran late    max v(timeout)
meas tran ready   max v(ready)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed: {result.stdout[-600:]} {result.stderr[-600:]}")
    values = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[1] == "=" and fields[0] in ("armed", "release", "late", "ready"):
            values[fields[0]] = float(fields[2])
    missing = {"armed", "release", "late", "ready"} - set(values)
    if missing:
        pytest.fail(f"measures missing: {sorted(missing)}")
    return values


def clock_edge(number):
    return FIRST_EDGE + 50e-12 + number * PERIOD


def test_detector_armed_four_clocks_after_release(tmp_path):
    # EN rises between edges 0 and 1, the release comes at edge 2, DET_EN at edge 6
    values = run_sequencer(tmp_path, "Vdet det0 0 0")
    assert values["armed"] == pytest.approx(clock_edge(6), abs=2e-9)


def test_timeout_within_three_microseconds(tmp_path):
    values = run_sequencer(tmp_path, "Vdet det0 0 0")
    assert 2.9e-6 < values["release"] - ENABLE <= 3.0e-6
    assert values["late"] > 1.0 and values["ready"] < 0.1


def test_detector_release_needs_two_samples(tmp_path):
    # a 20 ns pulse at 0.5 us is seen on one edge at most, a level from 1.0 us on two
    values = run_sequencer(tmp_path, "Vdet det0 0 pwl(0 0 0.5u 0 0.5001u 1.2 0.52u 1.2 0.5201u 0 1.0u 0 1.0001u 1.2)")
    assert 1.0e-6 + PERIOD < values["release"] < 1.0e-6 + 4 * PERIOD
    assert values["late"] < 0.1 and values["ready"] > 1.0
