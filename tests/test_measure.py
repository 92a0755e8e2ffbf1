# ----------------------------------------------------------------------------
# test_measure.py: known-answer tests of the waveform measurements
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bawosc_measure as measure  # noqa: E402

F0 = 2.53e9


def sine(stop=200e-9, step=4e-12, amplitude=1.0, freq=F0):
    time = np.arange(0.0, stop, step)
    return time, amplitude * np.sin(2 * math.pi * freq * time)


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_read_two_columns(tmp_path):
    path = write(tmp_path, " 0 1 0 2\n 1e-9 3 1e-9 4\n 2e-9 5 2e-9 6\n")
    time, (first, second) = measure.read_wrdata(path, 2)
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(first) == [1, 3, 5] and list(second) == [2, 4, 6]


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", 1)


def test_read_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(write(tmp_path, " 0 1\n 1e-9 x\n 2e-9 3\n"), 1)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(write(tmp_path, " 0 1\n 1e-9 2 7\n 2e-9 3\n"), 1)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(write(tmp_path, " 0 1\n 1e-9 nan\n 2e-9 3\n"), 1)


def test_read_empty_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(write(tmp_path, ""), 1)


# ----------------------------------------------------------------------------
# Frequency and crossings
# ----------------------------------------------------------------------------

def test_frequency_known():
    time, value = sine()
    assert measure.frequency(time, value, 10e-9, 190e-9) == pytest.approx(F0, rel=1e-5)


def test_frequency_half():
    time, value = sine(freq=F0 / 2)
    assert measure.frequency(time, value, 10e-9, 190e-9) == pytest.approx(F0 / 2, rel=1e-5)


def test_crossing_edges_not_swapped():
    time = np.linspace(0, 1, 1001)
    value = np.where(time < 0.3, 0.0, 1.0) * np.where(time < 0.7, 1.0, 0.0)
    assert measure.crossings(time, value, 0.5, "rise")[0] == pytest.approx(0.3, abs=2e-3)
    assert measure.crossings(time, value, 0.5, "fall")[0] == pytest.approx(0.7, abs=2e-3)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.5, "both")


def test_frequency_flat_fails():
    time = np.linspace(0, 1e-7, 1000)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros_like(time), 0, 1e-7)


# ----------------------------------------------------------------------------
# Envelope and start-up
# ----------------------------------------------------------------------------

def grown(final=0.5, tau=100e-9, stop=2.5e-6):
    """Envelope rising as a saturating exponential, sine carrier."""
    time = np.arange(0.0, stop, 4e-12)
    amplitude = final * (1 - np.exp(-time / tau))
    return time, amplitude * np.sin(2 * math.pi * F0 * time)


def test_envelope_amplitude():
    time, value = sine(amplitude=0.37)
    peak_time, peak_value = measure.envelope(time, value)
    assert measure.final_amplitude(peak_time, peak_value, 200e-9, 100e-9) == pytest.approx(0.37, rel=2e-3)


def test_startup_known():
    # 1 dB below final is 1 - exp(-t/tau) = 0.891, t = 2.217 tau
    time, value = grown()
    peak_time, peak_value = measure.envelope(time, value)
    final = measure.final_amplitude(peak_time, peak_value, 2.5e-6, 100e-9)
    start = measure.startup_time(peak_time, peak_value, final, 0.0, 0.1e-6)
    assert start == pytest.approx(2.217 * 100e-9, rel=0.01)


def test_startup_is_later_of_release_and_entry():
    time, value = grown()
    peak_time, peak_value = measure.envelope(time, value)
    final = measure.final_amplitude(peak_time, peak_value, 2.5e-6, 100e-9)
    assert measure.startup_time(peak_time, peak_value, final, 0.0, 1.0e-6) == pytest.approx(1.0e-6)
    assert measure.startup_time(peak_time, peak_value, final, 50e-9, 0.1e-6) == pytest.approx(
        2.217 * 100e-9 - 50e-9, rel=0.02)


def test_startup_catches_overshoot():
    # boosted to twice the final, then decays: the last entry is from above
    time = np.arange(0.0, 2.5e-6, 4e-12)
    amplitude = np.where(time < 0.5e-6, 1.0, 0.5 + 0.5 * np.exp(-(time - 0.5e-6) / 100e-9))
    value = amplitude * np.sin(2 * math.pi * F0 * time)
    peak_time, peak_value = measure.envelope(time, value)
    final = measure.final_amplitude(peak_time, peak_value, 2.5e-6, 100e-9)
    # 1 dB above 0.5 is 0.561, so exp(-x/tau) = 0.122, x = 2.10 tau
    start = measure.startup_time(peak_time, peak_value, final, 0.0, 0.5e-6)
    assert start == pytest.approx(0.5e-6 + 2.10 * 100e-9, rel=0.01)


def test_startup_without_release_fails():
    time, value = grown()
    peak_time, peak_value = measure.envelope(time, value)
    with pytest.raises(measure.MeasureError):
        measure.startup_time(peak_time, peak_value, 0.5, 0.0, None)


def test_startup_ending_outside_band_fails():
    time, value = grown(tau=2e-6)
    peak_time, peak_value = measure.envelope(time, value)
    with pytest.raises(measure.MeasureError):
        measure.startup_time(peak_time, peak_value, 1.0, 0.0, 0.1e-6)


def test_ring_down_q():
    # Q = pi f tau
    tau = 1000 / (math.pi * F0)
    time = np.arange(0.0, 300e-9, 4e-12)
    value = np.exp(-time / tau) * np.sin(2 * math.pi * F0 * time)
    peak_time, peak_value = measure.envelope(time, value)
    assert measure.ring_down_q(peak_time, peak_value, F0, 10e-9, 290e-9) == pytest.approx(1000, rel=0.005)


def test_ring_up_fails():
    time = np.arange(0.0, 300e-9, 4e-12)
    value = np.exp(time / 1e-7) * np.sin(2 * math.pi * F0 * time)
    peak_time, peak_value = measure.envelope(time, value)
    with pytest.raises(measure.MeasureError):
        measure.ring_down_q(peak_time, peak_value, F0, 10e-9, 290e-9)


# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------

def square(high_fraction, stop=20e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    phase = (time * F0) % 1.0
    return time, np.where(phase < high_fraction, 1.2, 0.0)


def test_duty_known():
    time, value = square(0.40)
    assert measure.duty_cycle(time, value, 0.6, 1e-9, 19e-9) == pytest.approx(40.0, abs=0.3)
    time, value = square(0.60)
    assert measure.duty_cycle(time, value, 0.6, 1e-9, 19e-9) == pytest.approx(60.0, abs=0.3)


def test_worst_duty_both_orders():
    assert measure.worst_duty([48.0, 53.0]) == 53.0
    assert measure.worst_duty([53.0, 48.0]) == 53.0
    assert measure.worst_duty([46.0, 52.0]) == 46.0
    assert measure.worst_duty([52.0, 46.0]) == 46.0
    with pytest.raises(measure.MeasureError):
        measure.worst_duty([])


def test_duty_flat_fails():
    time = np.linspace(0, 2e-8, 1000)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time, np.zeros_like(time), 0.6, 0, 2e-8)
