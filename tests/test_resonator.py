# ----------------------------------------------------------------------------
# test_resonator.py: BVD ring-down with the benches' method and step
# ----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bawosc_measure as measure  # noqa: E402

# the resonator benches' integration settings, held to by test_decks.py
METHOD = "trap"
MAX_STEP = "4p"

# Lm as the benches use it, read from the resonator's defaults
BVD = (ROOT / "benches" / "bvd.spice").read_text()
LM = float(re.search(r"\blm=([0-9.]+)n\b", BVD).group(1)) * 1e-9
CM, C0, Q = 50e-15, 1e-12, 1000


def ring(tmp_path, shorted):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    load = "Vshort xp 0 0" if shorted else ""
    deck = tmp_path / "ring.sp"
    deck.write_text(f"""ring-down of the resonator alone
.include {ROOT}/benches/bvd.spice
Xres xp 0 bawosc_bvd lm={LM} vseed=0.3 tseed=0
{load}
.option method={METHOD}
.tran 1p 300n 0 {MAX_STEP} uic
.control
set num_threads=1
run
wrdata {tmp_path}/ring.txt {'i(vshort)' if shorted else 'v(xp)'}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        pytest.fail(f"ngspice failed: {result.stderr[-400:]}")
    time, (value,) = measure.read_wrdata(tmp_path / "ring.txt", 1)
    value = value - value[time > 10e-9].mean()
    freq = measure.frequency(time, value, 20e-9, 280e-9)
    peak_time, peak_value = measure.envelope(time, value)
    return freq, measure.ring_down_q(peak_time, peak_value, freq, 20e-9, 280e-9)


def test_series_ring_down(tmp_path):
    freq, quality = ring(tmp_path, shorted=True)
    series = 1 / (2 * math.pi * math.sqrt(LM * CM))
    assert quality == pytest.approx(Q, rel=0.02)
    assert abs(freq / series - 1) < 400e-6


def test_parallel_ring_down(tmp_path):
    freq, quality = ring(tmp_path, shorted=False)
    parallel = 1 / (2 * math.pi * math.sqrt(LM * CM * C0 / (CM + C0)))
    rm = math.sqrt(LM / CM) / Q
    assert quality == pytest.approx(2 * math.pi * parallel * LM / rm, rel=0.02)
    assert abs(freq / parallel - 1) < 400e-6


def test_step_moves_the_frequency(tmp_path):
    # the warp of the trapezoidal rule is what the 400 ppm window guards
    freq, _ = ring(tmp_path, shorted=True)
    series = 1 / (2 * math.pi * math.sqrt(LM * CM))
    assert freq < series
