# ----------------------------------------------------------------------------
# test_model_fit.py: fit of the amplifier model on known characteristics
# ----------------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_bench  # noqa: E402
import model_fit as fit  # noqa: E402

AMPLITUDES = [0.02, 0.1, 0.25, 0.4, 0.55, 0.7, 0.9]
PERIOD = 1 / fit.FREQUENCY


def close(value, expected, tolerance=0.02):
    return abs(value / expected - 1) < tolerance


# ----------------------------------------------------------------------------
# Describing function
# ----------------------------------------------------------------------------

def test_describing_fit_recovers_its_own_form():
    g, limit, shape, loss = 1.6e-3, 1.2e-3, 2.0, 1.0e-3
    data = fit.conductance(AMPLITUDES, g, limit, shape, loss)
    found = fit.fit_describing(AMPLITUDES, data)
    assert close(found[0], g) and close(found[1], limit) and close(found[2], shape)
    assert close(found[3], loss)
    assert found[4] < 0.1


def test_describing_fit_with_loss_given_recovers_steep_shape():
    g, limit, shape, loss = 2.3e-3, 1.4e-3, 3.2, 1.0e-3
    amplitudes = [0.02, 0.15, 0.35, 0.55, 0.75, 0.95, 1.15]
    data = fit.conductance(amplitudes, g, limit, shape, loss)
    found = fit.fit_describing(amplitudes, data, loss)
    assert close(found[0], g) and close(found[1], limit) and close(found[2], shape)
    assert found[3] == loss


def test_describing_fit_takes_amplitudes_in_either_order():
    data = fit.conductance(AMPLITUDES, 1.6e-3, 1.2e-3, 2.0, 1.0e-3)
    forward = fit.fit_describing(AMPLITUDES, data)
    backward = fit.fit_describing(AMPLITUDES[::-1], data[::-1])
    assert np.allclose(forward[:4], backward[:4], rtol=1e-3)


def test_describing_fit_reports_a_bad_shape_as_residual():
    data = np.array(fit.conductance(AMPLITUDES, 1.6e-3, 1.2e-3, 2.0, 1.0e-3))
    data[3] *= 1.3
    assert fit.fit_describing(AMPLITUDES, data)[4] > 1


@pytest.mark.parametrize("amplitudes, conductances", [
    ([0.1, 0.2, 0.3], [1e-3, 0.9e-3, 0.8e-3]),
    ([0.1, 0.2, 0.3, 0.4], [1e-3, float("nan"), 0.8e-3, 0.7e-3]),
    ([0.1, 0.2, 0.3, 0.4], [1e-3, 0.9e-3, 0.8e-3]),
    ([0.1, 0.1, 0.1, 0.1], [1e-3, 0.9e-3, 0.8e-3, 0.7e-3]),
    ([0.1, 0.2, 0.3, 0.4], [-1e-3, -0.9e-3, -0.8e-3, -0.7e-3]),
])
def test_describing_fit_refuses_missing_or_garbled_data(amplitudes, conductances):
    with pytest.raises(fit.FitError):
        fit.fit_describing(amplitudes, conductances)


# ----------------------------------------------------------------------------
# Fundamental of each period
# ----------------------------------------------------------------------------

def admittance_run(g, c, amplitude=0.5, periods=20, points=100):
    time = np.arange(periods * points + 1) * PERIOD / points
    voltage = amplitude * np.sin(fit.OMEGA * time)
    current = g * voltage + c * amplitude * fit.OMEGA * np.cos(fit.OMEGA * time)
    return time, voltage, current


def test_periods_read_conductance_capacitance_and_amplitude():
    time, voltage, current = admittance_run(-0.6e-3, 45e-15)
    middle, amplitude, admittance = fit.periods(time, voltage, current, 0, 10 * PERIOD)
    assert len(middle) == 10
    assert np.allclose(amplitude, 0.5, rtol=1e-3)
    assert np.allclose(admittance.real, -0.6e-3, rtol=1e-3)
    assert np.allclose(admittance.imag / fit.OMEGA, 45e-15, rtol=1e-3)


def test_periods_keep_the_sign_of_the_conductance():
    time, voltage, current = admittance_run(0.6e-3, 45e-15)
    assert fit.periods(time, voltage, current, 0, 10 * PERIOD)[2].real.mean() > 0


def test_periods_refuse_a_window_outside_the_run():
    time, voltage, current = admittance_run(-0.6e-3, 45e-15)
    with pytest.raises(fit.FitError):
        fit.periods(time, voltage, current, 0, 40 * PERIOD)


def test_steps_find_each_level():
    time = np.linspace(0, 100e-9, 1001)
    level = np.where(time < 40e-9, 0.02, np.where(time < 70e-9, 0.4, 0.7))
    spans = fit.steps(time, level)
    assert [round(span[2], 3) for span in spans] == [0.02, 0.4, 0.7]
    assert abs(spans[1][0] - 40e-9) < 0.2e-9


# ----------------------------------------------------------------------------
# Time constants
# ----------------------------------------------------------------------------

def test_release_recovers_its_lag():
    times = np.arange(100) * PERIOD + 30e-9
    data = fit.release(times, 30e-9, 0.6e-3, 1.3e-3, 4e-9)
    assert close(fit.fit_release(times, data, 30e-9, 0.6e-3, 1.3e-3), 4e-9)


def test_enable_recovers_delay_and_width():
    times = np.arange(400) * PERIOD + 5e-9
    data = fit.enable_ramp(times, 5e-9, 137e-9, 0.07, 0.6e-3, 1.3e-3, 2e-9, 0.24e-3)
    tau, width = fit.fit_enable(times, data, 5e-9, 0.6e-3, 1.3e-3, 2e-9, 0.24e-3)
    assert close(tau, 137e-9) and close(width, 0.07)


def test_enable_refuses_a_core_that_never_starts():
    times = np.arange(400) * PERIOD
    with pytest.raises(fit.FitError):
        fit.fit_enable(times, np.full(400, -0.24e-3), 0, 0.6e-3, 1.3e-3, 2e-9, 0.24e-3)


def test_lag_recovers_a_slow_envelope_and_floors_a_fast_one():
    amplitudes = np.repeat([0.2, 0.5, 0.8], 60)
    params = (1.6e-3, 1.2e-3, 2.0, 1.0e-3)
    slow = fit.conductance(fit.lagged(amplitudes, PERIOD, 20e-9, 0.02), *params)
    assert close(fit.fit_lag([(amplitudes, slow, 0.02, *params)], 1e-9), 20e-9)
    fast = fit.conductance(amplitudes, *params)
    assert fit.fit_lag([(amplitudes, fast, 0.02, *params)], 1e-9) == 1e-9


# ----------------------------------------------------------------------------
# Model parameters and bench output
# ----------------------------------------------------------------------------

def test_model_conductance_restores_the_in_phase_share():
    g, limit = fit.model_conductance(1.6e-3, 1.2e-3)
    assert close(g * fit.COUPLING_REAL, 1.6e-3, 1e-9)
    assert close(g / limit, 1.6e-3 / 1.2e-3, 1e-9)


def test_model_capacitance_adds_back_the_high_pass():
    extra = 2e-3 * fit.COUPLING_IMAG / fit.OMEGA
    assert close(fit.model_capacitance(45e-15 * fit.OMEGA, 2e-3), 45e-15 + extra, 1e-9)
    assert extra > 0


def test_printed_values_need_exactly_one_line():
    text = "nominal_g = -0.0006\nboost_g = -0.0013\nboost_g = -0.0013\n"
    assert model_bench.printed(text, ["nominal_g"]) == {"nominal_g": -0.0006}
    with pytest.raises(model_bench.BenchError):
        model_bench.printed(text, ["boost_g"])
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("nominal_g = x\n", ["nominal_g"])


def test_agreement_wakes_end_early_and_refuse_another_deck(tmp_path):
    deck = tmp_path / "wake.sp"
    deck.write_text("* wake\n.control\nsave v(xp)\nrun\nwrdata wake.txt v(xp)\n.endc\n")
    model_bench.stop_at(deck, 1.8)
    assert deck.read_text() == ("* wake\nVstopclock stopclock 0 pwl(0 0 1 1e6)\n.control\nsave v(xp)\n"
                                "save v(stopclock)\nstop when v(stopclock) > 1.8\nrun\nwrdata wake.txt v(xp)\n.endc\n")
    for text in ("* wake\n.control\n.endc\n", "* wake\n.control\nrun\nrun\n.endc\n", "* wake\nrun\n"):
        deck.write_text(text)
        with pytest.raises(model_bench.BenchError):
            model_bench.stop_at(deck, 1.8)


def test_a_halted_run_keeps_its_record(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "halt.sp"
    deck.write_text("* halt\nV1 a 0 sin(0 1 1g)\nR1 a b 1k\nC1 b 0 1p\n.tran 1p 20n 0 4p\n"
                    ".control\nsave v(b)\nrun\nwrdata halt.txt v(b)\n.endc\n.end\n")
    model_bench.stop_at(deck, 0.007)
    model_bench.ngspice(deck)
    time = np.loadtxt(tmp_path / "halt.txt")[:, 0]
    assert 7e-9 < time[-1] < 7e-9 + 5e-12 and len(time) > 1000


def write_wake(path, release, final, grow_until=0.7e-6, stop=2.52e-6):
    step = 20e-12
    time = np.arange(0, stop, step)
    envelope = np.where(time < grow_until, 0.95 * np.exp((time - grow_until) / 50e-9), 0.95)
    after = time > release
    envelope[after] = final + (0.95 - final) * np.exp(-(time[after] - release) / 60e-9)
    diff = envelope * np.sin(fit.OMEGA * time)
    boost = np.where((time > 20e-9) & (time < release), 1.2, 0.0)
    enable = np.where(time > 20e-9, 1.2, 0.0)
    timeout = np.zeros_like(time)
    columns = [time, diff, time, boost, time, timeout, time, enable]
    np.savetxt(path, np.column_stack(columns))


def test_wake_startup_reads_the_band_entry_after_release(tmp_path):
    path = tmp_path / "model_wake.txt"
    write_wake(path, 0.77e-6, 0.47)
    figures = model_bench.wake_startup(path, 1.2)
    assert abs(figures["release_us"] - 0.75) < 0.01
    assert abs(figures["amplitude_mv"] - 470) < 5
    # 1 dB above 0.47 V is 0.527 V, reached 60 ns * ln(0.48/0.057) after release
    expected = 0.77 + 0.060 * math.log(0.48 / 0.057) - 0.02
    assert abs(figures["startup_us"] - expected) < 0.01


def test_wake_startup_refuses_a_wake_that_never_releases(tmp_path):
    path = tmp_path / "model_wake.txt"
    write_wake(path, 3e-6, 0.47)
    with pytest.raises(model_bench.BenchError):
        model_bench.wake_startup(path, 1.2)


def test_wake_startup_refuses_a_garbled_record(tmp_path):
    path = tmp_path / "model_wake.txt"
    path.write_text("0 0.1 0 1.2\n1e-9 x 1e-9 1.2\n")
    with pytest.raises(Exception):
        model_bench.wake_startup(path, 1.2)


def test_detector_levels_split_threshold_and_latency():
    trip, latency = model_bench.detector_levels(404.2, 565.8)
    assert abs(latency - 17.96) < 0.01
    assert abs(trip - 386.24) < 0.01
    with pytest.raises(model_bench.BenchError):
        model_bench.detector_levels(565.8, 404.2)


def test_error_is_taken_over_the_transistors_start_up():
    assert abs(model_bench.error_pct(0.8, 1.0) - 20) < 1e-9
    assert abs(model_bench.error_pct(1.0, 0.8) - 25) < 1e-9
    with pytest.raises(model_bench.BenchError):
        model_bench.error_pct(0.9, 0.0)


# ----------------------------------------------------------------------------
# Whole fit of one corner on synthetic block runs
# ----------------------------------------------------------------------------

# Known characteristic of the model's own form, near the fit at typ: gross G,
# limit and shape at nominal and at boost, shared loss, pad capacitance, loss
# while off, enable and boost lags, limiting lag and the detector.
KNOWN = {"g_nominal": 1.62e-3, "limit_nominal": 0.5e-3, "shape_nominal": 2.0,
         "g_boost": 2.322e-3, "limit_boost": 0.9e-3, "shape_boost": 3.2,
         "loss": 1.02e-3, "c": 45e-15, "g_off": 0.24e-3, "enable_tau": 137e-9,
         "enable_width": 0.1, "boost_tau": 1.7e-9, "limit_tau": 1e-9}

# drive levels of fit_nominal.sp, fit_boost.sp and fit_enable.sp (time s, peak V)
NOMINAL_LEVEL = ([0, 80e-9, 80.1e-9, 95e-9, 95.1e-9, 110e-9, 110.1e-9, 125e-9, 125.1e-9,
                  140e-9, 140.1e-9, 155e-9, 155.1e-9, 170e-9],
                 [0.02, 0.02, 0.1, 0.1, 0.25, 0.25, 0.4, 0.4, 0.55, 0.55, 0.7, 0.7, 0.9, 0.9])
BOOST_LEVEL = ([0, 20e-9, 20.1e-9, 35e-9, 35.1e-9, 50e-9, 50.1e-9, 65e-9, 65.1e-9,
                80e-9, 80.1e-9, 95e-9, 95.1e-9, 110e-9],
               [0.02, 0.02, 0.15, 0.15, 0.35, 0.35, 0.55, 0.55, 0.75, 0.75, 0.95, 0.95, 1.15, 1.15])
ENABLE_LEVEL = ([0, 220e-9], [0.02, 0.02])


def synthetic_run(level_pwl, known, enable_edge=None, release_edge=None, step=2e-12):
    """(time, (voltage, current, level)) of the model's current under the drive.

    With enable_edge, EN and BOOST rise there; with release_edge, the core
    starts boosted and BOOST falls there (never, where it is infinite).
    """
    time = np.arange(0, level_pwl[0][-1] + step / 2, step)
    level = np.interp(time, *level_pwl)
    voltage = level * np.sin(fit.OMEGA * time)
    slope = level * fit.OMEGA * np.cos(fit.OMEGA * time)
    if enable_edge is not None:
        age = np.clip(time - enable_edge, 0, None)
        bias = 1 - np.exp(-age / known["enable_tau"])
        on = 0.5 * (1 + np.tanh((bias - 0.5) / known["enable_width"]))
        blend = 1 - np.exp(-age / known["boost_tau"])
    else:
        on = np.ones_like(time)
        blend = np.exp(-np.clip(time - release_edge, 0, None) / known["boost_tau"])
    g, limit, shape = (known[f"{name}_nominal"] + (known[f"{name}_boost"] - known[f"{name}_nominal"]) * blend
                       for name in ("g", "limit", "shape"))
    envelope = np.empty_like(level)
    keep = math.exp(-step / known["limit_tau"])
    state = level[0]
    for index, value in enumerate(level):
        state = value + (state - value) * keep
        envelope[index] = state
    negative = fit.conductance(envelope, g, limit, shape, known["loss"])
    current = -(on * negative - (1 - on) * known["g_off"]) * voltage + known["c"] * slope
    return time, (voltage, current, level)


def synthetic_corner(known):
    ac = {}
    for name in ("nominal", "boost"):
        ac[f"{name}_g"] = -(known[f"g_{name}"] - known["loss"])
        ac[f"{name}_b"] = fit.OMEGA * known["c"]
    det = {"trip_slow_mv": 386.0 + 1.0 * 18.0, "trip_fast_mv": 386.0 + 10.0 * 18.0}
    nominal = synthetic_run(NOMINAL_LEVEL, known, release_edge=model_bench.RELEASE_EDGE)
    boost = synthetic_run(BOOST_LEVEL, known, release_edge=math.inf)
    enable = synthetic_run(ENABLE_LEVEL, known, enable_edge=model_bench.ENABLE_EDGE)
    return ac, det, nominal, boost, enable


def test_corner_fit_recovers_a_known_model():
    figures, cards, detector = model_bench.fit_corner(*synthetic_corner(KNOWN))
    net_nominal = KNOWN["g_nominal"] - KNOWN["loss"]
    net_boost = KNOWN["g_boost"] - KNOWN["loss"]
    assert close(figures["g_nominal_ms"], 1e3 * net_nominal)
    assert close(figures["g_boost_ms"], 1e3 * net_boost)
    assert close(figures["g_boost_ratio"], net_boost / net_nominal)
    assert close(figures["loss_ms"], 1e3 * KNOWN["loss"])
    assert close(figures["limit_nominal_ma"], 1e3 * KNOWN["limit_nominal"])
    assert close(figures["limit_boost_ma"], 1e3 * KNOWN["limit_boost"])
    assert close(figures["shape_nominal"], KNOWN["shape_nominal"])
    assert close(figures["shape_boost"], KNOWN["shape_boost"])
    assert close(figures["g_off_ms"], 1e3 * KNOWN["g_off"], 0.05)
    assert close(figures["enable_delay_ns"], 1e9 * KNOWN["enable_tau"] * math.log(2), 0.05)
    assert close(figures["boost_lag_ns"], 1e9 * KNOWN["boost_tau"], 0.2)
    assert figures["lag_ns"] < 2
    assert close(figures["trip_mv"], 386.0) and close(figures["latency_ns"], 18.0)
    assert close(cards["g_boost"] * fit.COUPLING_REAL, KNOWN["g_boost"])
    assert figures["residual_pct"] < 2


def test_corner_fit_reads_a_boost_that_does_nothing():
    known = dict(KNOWN, g_boost=KNOWN["g_nominal"], limit_boost=KNOWN["limit_nominal"],
                 shape_boost=KNOWN["shape_nominal"])
    figures, _, _ = model_bench.fit_corner(*synthetic_corner(known))
    assert abs(figures["g_boost_ratio"] - 1) < 0.02
    assert figures["boost_lag_ns"] == pytest.approx(1e9 * model_bench.BOOST_LAG_FLOOR)


def test_corner_fit_refuses_a_short_or_garbled_run():
    ac, det, nominal, boost, enable = synthetic_corner(KNOWN)
    time, (voltage, current, level) = nominal
    keep = time < 100e-9
    with pytest.raises((model_bench.BenchError, fit.FitError)):
        model_bench.fit_corner(ac, det, (time[keep], (voltage[keep], current[keep], level[keep])), boost, enable)
    flat = np.full_like(level, 0.02)
    with pytest.raises((model_bench.BenchError, fit.FitError)):
        model_bench.fit_corner(ac, det, (time, (voltage, current, flat)), boost, enable)
    garbled = current.copy()
    garbled[np.searchsorted(time, 150e-9)] = np.nan
    with pytest.raises(fit.FitError, match="not a number"):
        model_bench.fit_corner(ac, det, (time, (voltage, garbled, level)), boost, enable)


def test_fit_without_detector_leaves_its_card_out(tmp_path):
    ac, _, nominal, boost, enable = synthetic_corner(KNOWN)
    figures, cards, detector = model_bench.fit_corner(ac, None, nominal, boost, enable)
    with_detector, _, _ = model_bench.fit_corner(*synthetic_corner(KNOWN))
    assert detector is None and "trip_mv" not in figures and "latency_ns" not in figures
    assert figures["g_boost_ratio"] == with_detector["g_boost_ratio"]
    lines = model_bench.model_cards(cards, detector, 1.2)
    assert [line.split()[1] for line in lines] == ["amplifier"]
    path = tmp_path / "model_cards.spice"
    path.write_text("\n".join(lines) + "\n")
    assert model_bench.read_cards(path, names=("amplifier",)) == lines
    with pytest.raises(model_bench.BenchError):
        model_bench.read_cards(path)


def test_cards_name_the_detector_after_the_amplifier(tmp_path):
    lines = model_bench.model_cards({"g_nominal": 1e-3}, {"trip": 0.386, "latency": 18e-9}, 1.2)
    path = tmp_path / "model_cards.spice"
    path.write_text("\n".join(reversed(lines)) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_cards(path)
    path.write_text("\n".join(lines) + "\n")
    assert "trip=0.386 latency=1.8e-08" in model_bench.read_cards(path)[1]


def test_corner_fit_refuses_the_enable_and_boost_runs_swapped():
    ac, det, nominal, boost, enable = synthetic_corner(KNOWN)
    with pytest.raises((model_bench.BenchError, fit.FitError)):
        model_bench.fit_corner(ac, det, nominal, enable, boost)
