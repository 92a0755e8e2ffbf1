# ----------------------------------------------------------------------------
# test_pushing_post.py: supply pushing from known frequencies
# ----------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bawosc_measure as measure  # noqa: E402
import pushing_post  # noqa: E402


def test_worst_side_both_orders():
    base = 2.53e9
    low_worse = {"1080": base * (1 - 150e-6), "1200": base, "1320": base * (1 + 50e-6)}
    high_worse = {"1080": base * (1 + 50e-6), "1200": base, "1320": base * (1 - 150e-6)}
    assert pushing_post.pushing_ppm(low_worse) == pytest.approx(150, rel=1e-6)
    assert pushing_post.pushing_ppm(high_worse) == pytest.approx(150, rel=1e-6)


def test_missing_supply_fails():
    with pytest.raises(measure.MeasureError):
        pushing_post.pushing_ppm({"1080": 1.0, "1200": 1.0})


def write_runs(folder, offsets_ppm):
    time = np.arange(0.0, 300e-9, 4e-12)
    for name, offset in offsets_ppm.items():
        freq = 2.53e9 * (1 + offset * 1e-6)
        value = 0.5 * np.sin(2 * math.pi * freq * time)
        np.savetxt(folder / f"pushing_{name}.txt", np.column_stack([time, value]), fmt="%.12e")


def test_known_runs(tmp_path):
    write_runs(tmp_path, {"1080": -120.0, "1200": 0.0, "1320": 80.0})
    result = subprocess.run([sys.executable, str(ROOT / "scripts/pushing_post.py"), "--folder", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "pushing_ppm = 120" in result.stdout


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, {"1080": -120.0, "1200": 0.0})
    result = subprocess.run([sys.executable, str(ROOT / "scripts/pushing_post.py"), "--folder", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "pushing_ppm" not in result.stdout
