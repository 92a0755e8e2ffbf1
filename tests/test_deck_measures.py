# ----------------------------------------------------------------------------
# test_deck_measures.py: control blocks of the benches on known signals
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PRINTED = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def control_block(deck):
    text = (ROOT / "benches" / deck).read_text()
    start, end = text.index(".control"), text.index(".endc")
    return text[start:end + len(".endc")]


def tran_line(deck):
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    return next((line for line in lines if line.startswith(".tran")), "")


def run(tmp_path, deck, signals, params="", drop=None):
    """Figures that the deck's own measurements print on the signals of a case."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    circuit = (CASES / signals).read_text()
    if drop:
        circuit = "\n".join(line for line in circuit.splitlines() if not line.startswith(drop))
    text = "\n".join([f"* {deck} on {signals}", circuit, params, ".option method=trap",
                      tran_line(deck), control_block(deck), ".end", ""])
    path = tmp_path / "measure.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    return {name: float(value) for name, value in PRINTED.findall(result.stdout)}


# ----------------------------------------------------------------------------
# settled.sp
# ----------------------------------------------------------------------------

def window_pp(level, rate, start, stop, freq=2.53e9):
    time = np.linspace(start, stop, 200001)
    wave = (level + rate * time) * np.sin(2 * np.pi * freq * time)
    return wave.max() - wave.min()


@pytest.mark.parametrize("level, rate", [(0.4, 2e6), (0.7, -2e6), (0.4, 4e6)], ids=["growing", "decaying", "twice"])
def test_settled_amplitude_and_drift(tmp_path, level, rate):
    figures = run(tmp_path, "settled.sp", "settled_signals.spice", f".param level={level} rate={rate}")
    early, late = window_pp(level, rate, 61e-9, 66e-9), window_pp(level, rate, 76e-9, 81e-9)
    assert figures["amplitude_mv"] == pytest.approx(500 * late, rel=1e-3)
    assert figures["drift_pct"] == pytest.approx(100 * (late - early) / late, abs=0.05)
    assert (figures["drift_pct"] > 0) == (rate > 0)


def test_settled_without_its_signal_prints_no_drift(tmp_path):
    figures = run(tmp_path, "settled.sp", "settled_signals.spice", drop="Bdiff ")
    assert "drift_pct" not in figures and "amplitude_mv" not in figures


# ----------------------------------------------------------------------------
# duty.sp
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("clk, clkb", [(0.45, 0.53), (0.53, 0.45)])
def test_duty_takes_the_output_farther_from_half(tmp_path, clk, clkb):
    figures = run(tmp_path, "duty.sp", "duty_signals.spice", f".param duty_clk={clk} duty_clkb={clkb}")
    assert figures["duty_clk_pct"] == pytest.approx(100 * clk, abs=0.05)
    assert figures["duty_clkb_pct"] == pytest.approx(100 * clkb, abs=0.05)
    assert figures["duty_pct"] == pytest.approx(45.0, abs=0.05)


def test_swing_takes_the_narrower_levels(tmp_path):
    # highest low 0.1 V and lowest high 1.1 V against a 0.6 V half level
    figures = run(tmp_path, "duty.sp", "duty_signals.spice")
    assert figures["swing_low_pct"] == pytest.approx(100 * 0.1 / 1.2, abs=0.05)
    assert figures["swing_high_pct"] == pytest.approx(100 * 1.1 / 1.2, abs=0.05)
    assert figures["swing_pct"] == pytest.approx(100 / 1.2, abs=0.05)


@pytest.mark.parametrize("early, late, change", [(0.4, 0.44, 10.0), (0.44, 0.4, 100 * 0.04 / 0.44)])
def test_amplitude_change_either_way(tmp_path, early, late, change):
    figures = run(tmp_path, "duty.sp", "duty_signals.spice", f".param early={early} late={late}")
    assert figures["amplitude_change_pct"] == pytest.approx(change, rel=2e-3)


def test_duty_without_clkb_prints_no_duty(tmp_path):
    figures = run(tmp_path, "duty.sp", "duty_signals.spice", drop="Vclkb ")
    assert "duty_pct" not in figures and "swing_pct" not in figures


# ----------------------------------------------------------------------------
# supply.sp
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("load, early, late, change",
                         [(0.6, 0.4, 0.44, 10.0), (0.3, 0.44, 0.4, 100 * 0.04 / 0.44)],
                         ids=["growing", "decaying"])
def test_supply_current_amplitude_and_change(tmp_path, load, early, late, change):
    figures = run(tmp_path, "supply.sp", "supply_signals.spice",
                  f".param load={load}m early={early} late={late}")
    assert figures["current_ma"] == pytest.approx(load, rel=1e-3)
    assert figures["amplitude_mv"] == pytest.approx(1000 * max(early, late), rel=1e-3)
    assert figures["amplitude_change_pct"] == pytest.approx(change, rel=2e-3)


def test_supply_without_the_pads_prints_no_amplitude(tmp_path):
    figures = run(tmp_path, "supply.sp", "supply_signals.spice", drop="Bxp ")
    assert figures["current_ma"] == pytest.approx(0.6, rel=1e-3)
    assert "amplitude_mv" not in figures and "amplitude_change_pct" not in figures


# ----------------------------------------------------------------------------
# pad_load.sp
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("r_pad, c_pad", [(10e3, 40e-15), (5e3, 25e-15)], ids=["10k_40f", "5k_25f"])
def test_pad_load_admittance(tmp_path, r_pad, c_pad):
    figures = run(tmp_path, "pad_load.sp", "pad_load_signals.spice", f".param r_pad={r_pad} c_pad={c_pad}")
    w = 2 * np.pi * 2.53e9
    load_c = (20e-15 + c_pad) / 2
    gcrit = np.sqrt(82.8e-9 / 50e-15) / 1000 * w**2 * (1e-12 + load_c) ** 2
    assert figures["load_g_us"] == pytest.approx(1e6 / (2 * r_pad), rel=1e-3)
    assert figures["load_c_ff"] == pytest.approx(1e15 * c_pad / 2, rel=1e-3)
    assert figures["pad_r_kohm"] == pytest.approx(r_pad / 1e3, rel=1e-3)
    assert figures["pad_c_ff"] == pytest.approx(1e15 * c_pad, rel=1e-3)
    assert figures["load_share"] == pytest.approx(1 / (2 * r_pad) / gcrit, rel=1e-3)


def test_pad_load_without_its_loads_prints_nothing(tmp_path):
    figures = run(tmp_path, "pad_load.sp", "pad_load_signals.spice", drop="Rload")
    assert not {"load_g_us", "load_c_ff", "pad_r_kohm", "pad_c_ff", "load_share"} & set(figures)

# ----------------------------------------------------------------------------
# records/supply_split.sp
# ----------------------------------------------------------------------------

SPLIT = {"reference_ua": 10, "bias_ua": 9, "core_ua": 240, "detector_ua": 1, "buffer_bias_ua": 11,
         "stage1_ua": 117, "stage2_ua": 156, "output_ua": 189}


@pytest.mark.parametrize("early, late, change", [(0.4, 0.44, 10.0), (0.44, 0.4, 100 * 0.04 / 0.44)],
                         ids=["growing", "decaying"])
def test_supply_split_reads_each_block(tmp_path, early, late, change):
    figures = run(tmp_path, "records/supply_split.sp", "supply_split_signals.spice",
                  f".param early={early} late={late}")
    for name, current in SPLIT.items():
        assert figures[name] == pytest.approx(current, rel=1e-3), name
    assert figures["buffer_ua"] == pytest.approx(11 + 117 + 156 + 189, rel=1e-3)
    assert figures["current_ma"] == pytest.approx(sum(SPLIT.values()) / 1000, rel=1e-3)
    assert figures["amplitude_mv"] == pytest.approx(1000 * late, rel=1e-3)
    assert figures["amplitude_change_pct"] == pytest.approx(change, rel=2e-3)


def test_supply_split_without_a_stage_prints_nothing(tmp_path):
    figures = run(tmp_path, "records/supply_split.sp", "supply_split_signals.spice", drop="Vstage2 ")
    assert not figures


def instances(text, subckt=None):
    """Subcircuit names of the X lines and values of the C lines, in one subcircuit or a whole deck."""
    if subckt:
        text = text[text.index(f".subckt {subckt} "):]
        text = text[:text.index(".ends")]
    cells = sorted([word for word in line.split() if "=" not in word][-1]
                   for line in text.splitlines() if line.startswith("X"))
    caps = sorted((line.split()[1].lower(), line.split()[3]) for line in text.splitlines() if line.startswith("Cw"))
    return cells, caps


def test_supply_split_builds_the_top_level_it_splits():
    top, wires = instances((ROOT / "cells" / "bawosc_top.spice").read_text(), "bawosc_top")
    buffer, _ = instances((ROOT / "cells" / "bawosc_buf.spice").read_text(), "bawosc_buf")
    split, split_wires = instances((ROOT / "benches" / "records" / "supply_split.sp").read_text())
    expected = sorted([cell for cell in top if cell != "bawosc_buf"] + buffer
                      + ["bawosc_bvd", "bench_iref"])
    assert split == expected
    assert split_wires == wires
