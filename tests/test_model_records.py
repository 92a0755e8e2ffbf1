# ----------------------------------------------------------------------------
# test_model_records.py: kT/C draws and start-up summary
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_records as records  # noqa: E402

CM = 50e-15
LM = 82.91e-9
BVD_LINE = ".subckt bawosc_bvd XP XN lm=82.91n cm=50f c0=1p q=1000 vseed=0.3m tseed=0 iseed=0\n"


# ----------------------------------------------------------------------------
# Resonator values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("82.91n", 82.91e-9), ("50f", 50e-15), ("1p", 1e-12),
                                         ("0.3m", 0.3e-3), ("2meg", 2e6), ("1e3", 1e3), ("7", 7.0)])
def test_spice_value_scales(text, value):
    assert records.spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "82.91x", "n", "1.2.3p", "50 f"])
def test_spice_value_refuses_garbled(text):
    with pytest.raises(records.RecordError):
        records.spice_value(text)


def test_motional_reads_bench_defaults():
    cm, lm = records.motional("* resonator\n" + BVD_LINE + "C0 XP XN {c0}\n.ends bawosc_bvd\n")
    assert cm == pytest.approx(CM) and lm == pytest.approx(LM)


def test_motional_reads_the_project_resonator():
    cm, lm = records.motional(records.BVD.read_text())
    assert cm == pytest.approx(CM)
    assert 50e-9 < lm < 150e-9


@pytest.mark.parametrize("text", ["", BVD_LINE.replace("cm=50f ", ""), BVD_LINE.replace("lm=82.91n", "lm=abc"),
                                  BVD_LINE + BVD_LINE, BVD_LINE.replace("cm=50f", "cm=-50f")])
def test_motional_refuses_missing_or_garbled(text):
    with pytest.raises(records.RecordError):
        records.motional(text)


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------

def test_current_holds_equal_energy():
    current = records.current_rms(CM, LM)
    assert 0.5 * LM * current ** 2 == pytest.approx(0.5 * CM * records.SEED_RMS ** 2, rel=1e-12)
    assert current == pytest.approx(0.2330e-6, rel=1e-3)


def test_draws_have_the_thermal_spread():
    seeds = records.draw_seeds(40000, CM, LM)
    voltage, current = seeds[:, 0], seeds[:, 1]
    assert seeds.shape == (40000, 2)
    assert np.sqrt(np.mean(voltage ** 2)) == pytest.approx(0.3e-3, rel=0.03)
    assert np.sqrt(np.mean(current ** 2)) == pytest.approx(0.3e-3 * math.sqrt(CM / LM), rel=0.03)

    # zero mean, both signs, and no tie between the two
    assert abs(voltage.mean()) < 0.05 * 0.3e-3
    assert abs(current.mean()) < 0.05 * records.current_rms(CM, LM)
    assert 0.45 < np.mean(voltage > 0) < 0.55 and 0.45 < np.mean(current > 0) < 0.55
    assert abs(np.corrcoef(voltage, current)[0, 1]) < 0.03


def test_draws_are_fixed_and_nested():
    long = records.draw_seeds(1000, CM, LM)
    assert np.array_equal(records.draw_seeds(10, CM, LM), long[:10])
    assert np.array_equal(records.draw_seeds(1000, CM, LM), long)
    assert not np.array_equal(records.draw_seeds(10, CM, LM, seed=records.SEED + 1), long[:10])


def test_draws_refuse_no_count():
    with pytest.raises(records.RecordError):
        records.draw_seeds(0, CM, LM)


# ----------------------------------------------------------------------------
# Percentile and summary
# ----------------------------------------------------------------------------

def test_nearest_rank_in_both_orders():
    values = [0.001 * number for number in range(1, 1001)]
    for order in (values, values[::-1]):
        assert records.nearest_rank(order, 99.9) == pytest.approx(0.999)
        assert records.nearest_rank(order, 50) == pytest.approx(0.5)
        assert records.nearest_rank(order, 100) == pytest.approx(1.0)


def test_nearest_rank_of_a_short_list():
    assert records.nearest_rank([3.0, 1.0, 2.0], 99.9) == 3.0
    assert records.nearest_rank([3.0, 1.0, 2.0], 50) == 2.0
    assert records.nearest_rank([4.0, 1.0, 3.0, 2.0], 50) == 2.0


@pytest.mark.parametrize("values, percent", [([], 50), ([1.0, float("nan")], 50), ([1.0], 0), ([1.0], 101),
                                             ([[1.0, 2.0]], 50)])
def test_nearest_rank_refuses_bad_input(values, percent):
    with pytest.raises(records.RecordError):
        records.nearest_rank(values, percent)


def test_summary_of_known_start_ups():
    startups = [1.0 + 0.001 * number for number in range(1000)]
    startups[10] = 2.5
    # sorted: 1.000 to 1.009, 1.011 to 1.999, then 2.5
    summary = records.summarize(startups[::-1], 0)
    assert summary["seeds"] == 1000 and summary["failed"] == 0
    assert summary["median"] == pytest.approx(1.5)
    assert summary["percentile"] == pytest.approx(1.999)
    assert summary["rank"] == 999
    assert summary["minimum"] == pytest.approx(1.0) and summary["maximum"] == pytest.approx(2.5)
    assert summary["over"] == 1


def test_summary_ranks_failed_seeds_last():
    startups = [1.0 + 0.001 * number for number in range(998)]
    summary = records.summarize(startups, 2)
    assert summary["seeds"] == 1000 and summary["measured"] == 998
    assert math.isinf(summary["percentile"])
    assert summary["median"] == pytest.approx(1.499)
    assert summary["maximum"] == pytest.approx(1.997)


def test_summary_with_one_failure_keeps_its_percentile():
    summary = records.summarize([1.0] * 999, 1)
    assert summary["percentile"] == 1.0 and summary["failed"] == 1


@pytest.mark.parametrize("startups, failed", [([], 0), ([1.0, 0.0], 0), ([1.0, -0.5], 0),
                                              ([1.0, float("nan")], 0), ([1.0, float("inf")], 0), ([1.0], -1)])
def test_summary_refuses_bad_input(startups, failed):
    with pytest.raises(records.RecordError):
        records.summarize(startups, failed)


# ----------------------------------------------------------------------------
# Fit output
# ----------------------------------------------------------------------------

def test_fit_figures_read_the_printed_line():
    text = ("model_fit typ: g_nominal_ms=1.5, g_boost_ratio=1.9\n"
            "  row model_g_boost_ratio, met: 1.9 (at least 1.5) at typ\n")
    figures, failures = records.fit_figures(text, 0)
    assert figures == {"g_nominal_ms": 1.5, "g_boost_ratio": 1.9} and failures == []


@pytest.mark.parametrize("text, code", [("model_fit typ: g_nominal_ms=1.5\n", 1), ("", 0),
                                        ("model_fit typ: g_nominal_ms=abc\n", 0),
                                        ("model_fit typ: g_nominal_ms\n", 0),
                                        ("model_fit typ: a=1\nmodel_fit typ: a=2\n", 0)])
def test_fit_figures_fail_on_bad_output(text, code):
    _, failures = records.fit_figures(text, code)
    assert failures


# ----------------------------------------------------------------------------
# Failed wakes
# ----------------------------------------------------------------------------

def failing_wake(folder, cards, vdd, temp, vseed, iseed, name):
    (Path(folder) / f"{name}.log").write_text("Error: no convergence\n")
    raise records.model_bench.BenchError("wake.sp reported an error")


def test_failed_wake_is_kept_and_frees_its_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "RUNS", tmp_path)
    monkeypatch.setattr(records.model_bench, "model_wake", failing_wake)
    folders = records.queue.Queue()
    folders.put(tmp_path)
    wake = records.run_wake(7, 0.3e-3, 0.0, [], folders)
    assert wake["result"] is None and "BenchError" in wake["error"]
    assert (tmp_path / "failed" / "seed0007.log").is_file()
    assert folders.qsize() == 1


def test_wake_with_no_start_up_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records.model_bench, "model_wake",
                        lambda *args, **kwargs: {"startup_us": float("nan"), "release_us": 1.0, "amplitude_mv": 1.0})
    monkeypatch.setattr(records, "RUNS", tmp_path)
    folders = records.queue.Queue()
    folders.put(tmp_path)
    assert records.run_wake(0, 0.3e-3, 0.0, [], folders)["error"]


def test_record_lists_a_failed_seed():
    seeds = records.draw_seeds(3, CM, LM)
    wakes = [{"index": 0, "result": {"startup_us": 0.95, "release_us": 0.77, "amplitude_mv": 471.0}, "error": None},
             {"index": 1, "result": None, "error": "BenchError: the model wake timed out"},
             {"index": 2, "result": {"startup_us": 2.1, "release_us": 1.9, "amplitude_mv": 470.0}, "error": None}]
    summary = records.summarize([0.95, 2.1], 1)
    fit = {"output": ["model_fit typ: g_boost_ratio=2.1"], "cards": [".model amplifier bawosc_amp"], "failures": []}
    text = records.format_record(["date      today"], fit, CM, LM, seeds, wakes, summary)
    assert "seed    1: BenchError: the model wake timed out" in text
    assert "|    1 |" in text and "failed" in text.split("|    1 |")[1].splitlines()[0]
    assert "MISSED: 1 of 3 seeds failed, 1 of 3 seeds over 2 us" in text
    assert "Verilog-A model" in text and "default_rng(20261224)" in text
