# ----------------------------------------------------------------------------
# test_crossings.py: reading signoff sim output for the crossings record
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import crossings  # noqa: E402

OUTPUT = (ROOT / "tests" / "cases" / "crossings_sim_output.txt").read_text()


def test_figures_and_rows():
    figures, rows, failures = crossings.read_output(OUTPUT, "det_sinks", 0)
    assert figures["idle_vds_mv"] == 247.36 and figures["vds_mv"] == 296.61
    assert rows["det_headroom"] == "met on the schematic"
    assert rows["phase_noise"] == "measured on the schematic"
    assert [failure.split(",")[0] for failure in failures] == ["row det_headroom_driven", "row core_margin"]


def test_other_bench_lines_are_not_taken():
    figures, _, failures = crossings.read_output(OUTPUT, "det_trip", 0)
    assert figures == {}
    assert "det_trip printed no figures" in failures


def test_exit_code_and_empty_output_fail():
    _, _, failures = crossings.read_output("", "core_gm", 2)
    assert failures == ["signoff sim exited with 2", "core_gm printed no figures", "core_gm judged no row"]


def test_garbled_figure_fails():
    text = "core_gm typ: gratio_nom=1.8O, gratio_boost=3.3\nrow core_margin, met on the schematic: 1.8 (at least 1.5) at typ\n"
    figures, _, failures = crossings.read_output(text, "core_gm", 0)
    assert figures == {"gratio_boost": 3.3}
    assert failures == ["unreadable figure 'gratio_nom=1.8O'"]


def test_figure_printed_twice_is_a_range():
    text = "buffer_start slow: final=0.54176..0.5635, settle_ns=28.022\nrow buffer_startup, met on the schematic: 28 ns (at most 100) at slow\n"
    figures, _, failures = crossings.read_output(text, "buffer_start", 0)
    assert figures == {"final": (0.54176, 0.5635), "settle_ns": 28.022} and failures == []
    _, _, failures = crossings.read_output(text.replace("0.5635", "O.5635"), "buffer_start", 0)
    assert failures == ["unreadable figure 'final=0.54176..O.5635'"]


def test_every_crossing_is_run_once_per_bench():
    commands = [crossings.command_for(crossing, bench, 0)
                for crossing in crossings.CROSSINGS for _, bench in crossings.BENCHES]
    assert len(commands) == 36
    fast_low = crossings.command_for(crossings.CROSSINGS[1], "det_trip", 7)
    assert fast_low[fast_low.index("--corner") + 1] == "fast" and fast_low[-2:] == ["--at", "vdd=1.08"]
    passives = [crossing[2] for crossing in crossings.CROSSINGS if crossing[1] == crossings.PASSIVES]
    assert passives == ["slow_bcs", "fast_wcs"]
