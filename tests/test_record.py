# ----------------------------------------------------------------------------
# test_record.py: figure parsing and judgements of the long records
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import record  # noqa: E402

OUTPUT = (Path(__file__).resolve().parent / "cases" / "signoff_sim_output.txt").read_text()


def test_parse_figures_by_bench():
    wake = record.parse_figures(OUTPUT, "wake")
    assert wake == {"typ": {"amplitude_mv": 580.5, "frequency_ghz": 2.5301, "timed_out": 0.0,
                            "release_us": 0.91, "startup_us": 1.12}}
    assert record.parse_figures(OUTPUT, "wake_half_step")["typ"]["startup_us"] == 1.1


def test_parse_figures_garbled_fails():
    with pytest.raises(record.RecordError):
        record.parse_figures("wake typ: amplitude_mv=58O.5", "wake")
    with pytest.raises(record.RecordError):
        record.parse_figures("wake typ: amplitude_mv=580, startup_us", "wake")


def figures(base, other, name="wake_half_step"):
    return {"wake": {"typ": base}, name: {"typ": other}}


def test_half_step_limits():
    base = {"startup_us": 1.00, "amplitude_mv": 500.0, "frequency_ghz": 2.53}
    lines, misses = record.judge_r5(figures(base, {"startup_us": 1.01, "amplitude_mv": 505.0, "frequency_ghz": 2.53005}))
    assert misses == [] and len(lines) == 3

    # a start-up twice as long, and a frequency 100 ppm off
    lines, misses = record.judge_r5(figures(base, {"startup_us": 2.0, "amplitude_mv": 500.0, "frequency_ghz": 2.53 * 1.0001}))
    assert [miss.split()[0] for miss in misses] == ["startup_us", "frequency_ghz"]

    # the change is judged the same way whichever run is larger
    lines, misses = record.judge_r5(figures({"startup_us": 1.03, "amplitude_mv": 500.0, "frequency_ghz": 2.53}, base))
    assert [miss.split()[0] for miss in misses] == ["startup_us"]


def test_missing_figure_fails():
    with pytest.raises(record.RecordError):
        record.judge_r8(figures({"startup_us": 1.0, "amplitude_mv": 500.0}, {"amplitude_mv": 500.0}, "wake_seed_minus"))


def test_dead_detector_needs_no_startup_and_a_timeout():
    good = {"amplitude_mv": 550.0, "timed_out": 1.0}
    runs = {"wake_dead_detector": {corner: dict(good) for corner in record.CORNERS}}
    assert record.judge_r4(runs)[1] == []

    runs["wake_dead_detector"]["slow"]["startup_us"] = 1.4
    runs["wake_dead_detector"]["fast"]["timed_out"] = 0.0
    misses = record.judge_r4(runs)[1]
    assert misses == ["a start-up figure was printed at slow", "no TIMEOUT at fast"]

    del runs["wake_dead_detector"]["typ"]
    with pytest.raises(record.RecordError):
        record.judge_r4(runs)


def test_message_line_is_kept_as_a_failure():
    text = "wake_noseed typ: the measure timeout_at found nothing, and other figures rest on it\n"
    assert record.parse_figures(text, "wake_noseed") == {
        "messages": ["typ: the measure timeout_at found nothing, and other figures rest on it"]}


def test_no_seed_wake_judged_on_timeout():
    runs = {"wake_noseed": {"typ": {"det_max": 1.3, "swing_max": 0.87, "release_at": 1.476e-6, "timeout_max": 0.0}},
            "wake_twice": {"typ": {"first_release": 0.69e-6, "second_release": 3.2e-6, "timeout_max": 0.0,
                                   "ready_first": 1.2, "ready_second": 1.2}}}
    lines, misses = record.judge_r1(runs)
    assert misses == ["the wake with no seed did not end in TIMEOUT"]
    assert "1.456 us" in lines[1] and "0.670 us and 0.680 us" in lines[2]

    runs["wake_noseed"]["typ"]["timeout_max"] = 1.2
    runs["wake_twice"]["typ"]["ready_second"] = 0.0
    assert record.judge_r1(runs)[1] == ["READY low at the end of the second wake"]


def test_lm_scales_with_the_square_of_frequency():
    lines, misses = record.judge_lm({"lm_select": {"typ": {"frequency_mhz": 2530.0 * 1.01}}})
    lm_now = float(lines[0].split()[-2])
    assert lines[2].split()[-6] == f"{lm_now * 1.01 ** 2:.2f}" and misses == []
    lines, _ = record.judge_lm({"lm_select": {"typ": {"frequency_mhz": 2530.0 / 1.01}}})
    assert lines[2].split()[-6] == f"{lm_now / 1.01 ** 2:.2f}"
    with pytest.raises(record.RecordError):
        record.judge_lm({"lm_select": {"typ": {}}})
