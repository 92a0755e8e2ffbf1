# ----------------------------------------------------------------------------
# test_current_split.py: reading the current split record's runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import current_split  # noqa: E402

LINE = ("supply_split typ: amplitude_mv=548.14, amplitude_change_pct=0.012863, current_ma=0.73193, "
        "reference_ua=10.005, bias_ua=9.5623, core_ua=239.75, detector_ua=0.0064742, "
        "buffer_bias_ua=10.439, stage1_ua=117.13, stage2_ua=155.77, output_ua=189.27, buffer_ua=472.61")


def test_figures_of_the_run_line():
    found = current_split.figures("Not a sign-off.\n" + LINE + "\nSIGNOFF")
    assert found["current_ma"] == "0.73193"
    assert found["stage2_ua"] == "155.77"
    assert found["core_ua"] == "239.75"


def test_a_line_of_another_bench_is_not_read():
    assert current_split.figures(LINE.replace("supply_split", "supply")) == {}


def test_every_corner_read():
    lines, failures = current_split.judge([("typ", 0, LINE), ("slow", 0, LINE.replace(" typ:", " slow:"))])
    assert failures == []
    assert lines[1].split() == ["current_ma", "0.73193", "0.73193"]


def test_a_missing_figure_or_a_failed_run_fails():
    garbled = LINE.replace("stage2_ua=155.77, ", "")
    lines, failures = current_split.judge([("typ", 0, garbled), ("slow", 1, LINE.replace(" typ:", " slow:"))])
    assert failures == ["typ: exit 0, missing stage2_ua", "slow: exit 1, missing none"]
