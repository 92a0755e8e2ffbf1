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


def write_runs(folder, offsets_ppm, slopes=None):
    """Sines at the given offsets whose envelope moves linearly by slope (share per ns)."""
    time = np.arange(0.0, 300e-9, 4e-12)
    for name, offset in offsets_ppm.items():
        freq = 2.53e9 * (1 + offset * 1e-6)
        slope = (slopes or {}).get(name, 0.0)
        value = 0.5 * (1 + slope * (time - 200e-9) * 1e9) * np.sin(2 * math.pi * freq * time)
        np.savetxt(folder / f"pushing_{name}.txt", np.column_stack([time, value]), fmt="%.12e")


def printed(folder):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/pushing_post.py"), "--folder", str(folder)],
                            capture_output=True, text=True)
    return result.returncode, dict(line.split(" = ") for line in result.stdout.splitlines())


@pytest.mark.parametrize("slopes, name", [({"1080": 1e-4, "1320": -3e-4}, "1320"),
                                          ({"1080": 3e-4, "1320": -1e-4}, "1080")])
def test_amplitude_change_takes_the_worst_supply(tmp_path, slopes, name):
    # 90 ns between the middles of the first and last 10 ns of the window
    write_runs(tmp_path, {"1080": 0.0, "1200": 0.0, "1320": 0.0}, slopes)
    code, figures = printed(tmp_path)
    early = 1 + abs(slopes[name]) * 1e9 * (205e-9 - 200e-9) * (1 if slopes[name] > 0 else -1)
    expected = 100 * 90 * abs(slopes[name]) / early
    assert code == 0
    assert float(figures["amplitude_change_pct"]) == pytest.approx(expected, rel=0.02)
    assert float(figures[f"amplitude_change_{name}_pct"]) == pytest.approx(expected, rel=0.02)
    assert float(figures["amplitude_change_1200_pct"]) < 0.01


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


def test_garbled_run_fails(tmp_path):
    write_runs(tmp_path, {"1080": 0.0, "1200": 0.0, "1320": 0.0})
    (tmp_path / "pushing_1320.txt").write_text("0 0.1\n1e-9 x\n")
    code, figures = printed(tmp_path)
    assert code != 0 and "amplitude_change_pct" not in figures and "pushing_ppm" not in figures
