# ----------------------------------------------------------------------------
# test_datasheet.py: datasheet record, its reading and the model error
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

SOURCE = "Not a sign-off. Schematic of bawosc_det, bawosc_buf; runs in build/signoff/datasheet/x/spec"
WAKE = ("wake tt_1v20_27: startup_us=0.959, amplitude_mv=469.8, frequency_ghz=2.5294, energy_nj=1.05, timed_out=0\n"
        "row startup, met on the schematic: 0.959 us (at most 2) at tt_1v20_27\n" + SOURCE + "\n")
SUPPLY = ("supply tt_1v20_27: isup=-0.000713, current_ma=0.713, amplitude_mv=470.1\n"
          "row supply_current, met on the schematic: 0.713 mA (at most 0.75) at tt_1v20_27\n" + SOURCE + "\n")
MODEL = "model_wake tt_1v20_27: startup_us=1.055\n" + SOURCE + "\n"


def run(corner, bench, text, returncode=0):
    figures, source, failures = datasheet.judge_run(bench, text, returncode)
    return {"corner": corner, "bench": bench, "status": "failed" if failures else "measured",
            "commit": "abc1234, netlists sha256 0 0", "date": "2026-12-24 12:00 UTC, 20.0 min wall",
            "command": " ".join(datasheet.command_for(corner, bench)), "source": source or "none",
            "figures": figures, "failures": failures, "output": text.splitlines()}


def full_runs(model=MODEL):
    runs = {}
    for corner, _, _ in datasheet.GRID:
        for bench, text in (("wake", WAKE), ("supply", SUPPLY), ("model_wake", model)):
            runs[(corner, bench)] = run(corner, bench, text)
    return runs


# ----------------------------------------------------------------------------
# Runs and model error
# ----------------------------------------------------------------------------

def test_model_error_is_relative_to_the_transistors():
    assert datasheet.model_error(1.0, 1.1) == pytest.approx(10.0)
    assert datasheet.model_error(1.0, 0.9) == pytest.approx(10.0)
    assert datasheet.model_error(0.959, 1.055) == pytest.approx(10.0104, rel=1e-4)
    assert datasheet.model_error(None, 1.0) is None and datasheet.model_error(1.0, None) is None
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_error(0.0, 1.0)


def test_wake_figures_are_taken():
    figures, _, failures = datasheet.judge_run("wake", WAKE, 0)
    assert failures == []
    assert figures == {"startup_us": 0.959, "amplitude_mv": 469.8, "frequency_ghz": 2.5294, "energy_nj": 1.05}


def test_missing_figure_fails():
    figures, _, failures = datasheet.judge_run("wake", WAKE.replace(", energy_nj=1.05", ""), 0)
    assert "energy_nj" not in figures and failures == ["printed no energy_nj"]


def test_missing_model_bench_fails():
    text = ("model_wake tt_1v20_27: the command of bench model_wake exited with 2: can't open file\n"
            + SOURCE + "\n")
    figures, _, failures = datasheet.judge_run("model_wake", text, 1)
    assert figures == {}
    assert failures == ["signoff sim exited with 1", "model_wake printed no figures", "printed no startup_us"]


def test_uncommitted_model_script_is_not_run(monkeypatch):
    monkeypatch.setattr(datasheet, "committed", lambda name: False)
    monkeypatch.setattr(datasheet.subprocess, "run", None)
    result = datasheet.run_one(("tt_1v20_27", "model_wake"), "abc1234 with uncommitted changes", "sha256 0 0")
    assert result["status"] == "failed" and result["figures"] == {}
    assert result["failures"] == ["not run: scripts/model_bench.py is not in commit abc1234"]


def test_schematic_core_fails():
    text = WAKE.replace("Schematic of bawosc_det, bawosc_buf", "Schematic of bawosc_core, bawosc_det, bawosc_buf")
    _, _, failures = datasheet.judge_run("wake", text, 0)
    assert len(failures) == 1 and failures[0].startswith("not run on the extracted core and bias")


def test_every_corner_is_in_the_configuration():
    text = (ROOT / datasheet.CONFIG).read_text()
    assert len(datasheet.GRID) == 9
    for corner, vdd, temp in datasheet.GRID:
        block = text[text.index(f'name    = "{corner}"'):].split("[[corner]]")[0]
        assert 'process = "tt"' in block and "res" not in block
        assert f"vdd     = {vdd:g}" in block and f"temp    = {temp}\n" in block
        assert corner not in ("typ", "slow", "fast", "typ_cold", "typ_hot")


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def test_record_reads_back():
    runs = full_runs()
    text = datasheet.format_record(runs, ["date      now"])
    again = datasheet.read_record(text)
    assert again.keys() == runs.keys()
    assert again[("tt_1v08_85", "wake")]["figures"]["energy_nj"] == 1.05
    assert datasheet.format_record(again, ["date      now"]) == text
    assert "| tt_1v20_27 " in text and "| 10.0 " in text and "Failures:\n\n  none" in text


def test_failed_model_column_is_recorded():
    runs = full_runs(model="model_wake tt_1v20_27: the command of bench model_wake exited with 2\n")
    text = datasheet.format_record(runs, [])
    row = next(line for line in text.splitlines() if line.startswith("| tt_1v32_85"))
    assert row.split("|")[-3].strip() == "failed" and row.split("|")[-2].strip() == "failed"
    assert "tt_1v32_85 model_wake: printed no startup_us" in text
    assert datasheet.all_failures(datasheet.read_record(text))


def test_run_never_made_is_a_failure():
    runs = full_runs()
    del runs[("tt_1v08_m20", "supply")]
    assert datasheet.all_failures(runs) == ["tt_1v08_m20 supply: never run"]


@pytest.mark.parametrize("old, new", [
    ("figure    energy_nj = 1.05", "figure    energy_nj = 1.O5"),
    ("figure    energy_nj = 1.05", "figure    energy_nj 1.05"),
    ("figure    energy_nj = 1.05", "figure    power_nj = 1.05"),
    ("run tt_1v08_27 wake", "run tt_1v08_28 wake"),
    ("  status    measured", "  status    ok"),
    ("  commit    abc1234", "  commt     abc1234"),
    ("Runs, with every line", "Runs with every line"),
], ids=["number", "separator", "name", "corner", "status", "key", "section"])
def test_garbled_record_fails(old, new):
    text = datasheet.format_record(full_runs(), [])
    assert old in text
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_record(text.replace(old, new, 1))


def test_measured_run_without_a_figure_fails():
    text = datasheet.format_record(full_runs(), [])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_record(text.replace("  figure    current_ma = 0.713\n", "", 1))
