# ----------------------------------------------------------------------------
# test_wake_post.py: wake figures from synthetic records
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
import wake_post  # noqa: E402

F0 = 2.53e9
VDD = 1.2


def record(path, release=0.8e-6, timeout=False, final=0.5, tau=100e-9, enable=20e-9, freq=F0,
           power=1e-3, supply=True, drift=0.0):
    time = np.arange(0.0, 2.52e-6, 4e-12)
    since = np.clip(time - enable, 0, None)
    amplitude = final * (1 - np.exp(-since / tau))
    amplitude *= 1 + drift * np.clip(time - 1e-6, 0, None) / 1e-6
    diff = amplitude * np.sin(2 * math.pi * freq * time)
    clock = np.where(np.sin(2 * math.pi * freq * time) > 0, VDD, 0.0)
    en = np.where(time > enable, VDD, 0.0)
    boost = en.copy()
    if release is not None:
        boost[time > enable + release] = 0.0
    flag = np.where(time > 2.99e-6 if not timeout else time > 2.0e-6, VDD, 0.0)
    columns = [diff, clock, boost, flag, en]
    if supply:
        columns.append(np.full_like(time, power))
    table = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, table, fmt="%.9e")
    return path


def test_known_wake(tmp_path):
    figures, problems = wake_post.wake_figures(record(tmp_path / "w.txt"), VDD)
    assert not problems
    assert figures["amplitude_mv"] == pytest.approx(500, rel=0.005)
    assert figures["frequency_ghz"] == pytest.approx(2.53, rel=1e-5)
    # the release at 0.8 us comes after the band entry at 0.22 us
    assert figures["startup_us"] == pytest.approx(0.8, rel=0.01)
    assert figures["release_us"] == pytest.approx(0.8, rel=0.01)
    # 1 mW from the enable edge to the start-up
    assert figures["energy_nj"] == pytest.approx(1e-3 * 1e9 * figures["startup_us"] * 1e-6, rel=1e-4)
    assert figures["energy_nj"] == pytest.approx(0.8, rel=0.01)


@pytest.mark.parametrize("drift", [0.05, -0.05, 0.1], ids=["rising", "falling", "twice"])
def test_settling_reads_the_drift_over_the_last_200_ns(tmp_path, drift):
    figures, _ = wake_post.wake_figures(record(tmp_path / "w.txt", drift=drift), VDD)
    # window means at 2.47 and 2.27 us, 1 us after the drift starts
    final, earlier = 1 + drift * 1.47, 1 + drift * 1.27
    assert figures["amplitude_change_pct"] == pytest.approx(100 * abs(final - earlier) / final, rel=0.02)


def test_settled_wake_reads_no_change(tmp_path):
    figures, _ = wake_post.wake_figures(record(tmp_path / "w.txt"), VDD)
    assert figures["amplitude_change_pct"] < 0.01


def test_early_release_takes_band_entry(tmp_path):
    figures, _ = wake_post.wake_figures(record(tmp_path / "w.txt", release=0.1e-6, tau=300e-9), VDD)
    assert figures["startup_us"] == pytest.approx(2.217 * 0.3, rel=0.02)


def test_timeout_gives_no_startup(tmp_path):
    figures, problems = wake_post.wake_figures(record(tmp_path / "w.txt", timeout=True), VDD)
    assert "startup_us" not in figures and "energy_nj" not in figures
    assert figures["timed_out"] == 1
    assert problems


def test_no_release_gives_no_startup(tmp_path):
    figures, problems = wake_post.wake_figures(record(tmp_path / "w.txt", release=None), VDD)
    assert "startup_us" not in figures and problems


def test_missing_record_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/wake_post.py"),
                             "--data", str(tmp_path / "none.txt"), "--vdd", "1.2"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "=" not in result.stdout


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" 0 1 0 2 0 3\n")
    with pytest.raises(measure.MeasureError):
        wake_post.wake_figures(path, VDD)


# ----------------------------------------------------------------------------
# Wake energy
# ----------------------------------------------------------------------------

def test_energy_window_ends_at_the_startup():
    # a ramp from 1 mW by 2 mW/us, with both ends between samples
    time = np.linspace(0.0, 1e-6, 1001)
    power = 1e-3 + 2e3 * time
    energy = wake_post.supply_energy(time, power, 0.2005e-6, 0.7005e-6)
    assert energy == pytest.approx(1e-3 * 0.5e-6 + 1e3 * (0.7005e-6 ** 2 - 0.2005e-6 ** 2), rel=1e-6)
    with pytest.raises(measure.MeasureError):
        wake_post.supply_energy(time, power, 0.2e-6, 1.2e-6)


def test_negative_supply_gives_no_energy(tmp_path):
    figures, problems = wake_post.wake_figures(record(tmp_path / "w.txt", power=-1e-3), VDD)
    assert "energy_nj" not in figures and "startup_us" in figures
    assert any("not positive" in problem for problem in problems)


def test_missing_supply_column_gives_no_energy(tmp_path):
    path = record(tmp_path / "w.txt", supply=False)
    result = subprocess.run([sys.executable, str(ROOT / "scripts/wake_post.py"), "--data", str(path), "--vdd", "1.2"],
                            capture_output=True, text=True)
    assert "startup_us" in result.stdout and "energy_nj" not in result.stdout
    assert "no supply column" in result.stderr


SHORT = " 0 1 0 2 0 3 0 4 0 5 0 1e-3\n 1e-9 1 1e-9 2 1e-9 3 1e-9 4 1e-9 5 1e-9 1e-3\n 2e-9 1 2e-9 2 2e-9 3 2e-9 4 2e-9 5 2e-9 1e-3\n"


def test_short_record_reads_its_supply(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(SHORT)
    _, waves, supply = wake_post.read_wake(path)
    assert len(waves) == 5 and list(supply) == [1e-3] * 3


@pytest.mark.parametrize("garbled", ["nan", "x", ""], ids=["nan", "text", "cut"])
def test_garbled_supply_column_fails(tmp_path, garbled):
    path = tmp_path / "w.txt"
    path.write_text(SHORT.replace("1e-9 1e-3", f"1e-9 {garbled}"))
    with pytest.raises(measure.MeasureError):
        wake_post.wake_figures(path, VDD)
    result = subprocess.run([sys.executable, str(ROOT / "scripts/wake_post.py"), "--data", str(path), "--vdd", "1.2"],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "=" not in result.stdout
