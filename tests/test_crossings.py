# ----------------------------------------------------------------------------
# test_crossings.py: reading signoff sim output for the crossings record
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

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
    assert all(command[2] == crossings.CONFIG and "--at" not in command for command in commands)
    fast_low = crossings.command_for(crossings.CROSSINGS[1], "det_trip", 7)
    assert fast_low[fast_low.index("--corner") + 1] == "fast_hot_low"


def test_every_crossing_is_a_corner_of_the_configuration():
    text = (ROOT / crossings.CONFIG).read_text()
    for name, corner, process, vdd, temp, _ in crossings.CROSSINGS[1:]:
        block = text[text.index(f'name    = "{corner}"'):].split("[[corner]]")[0]
        assert f'process = "{process}"' in block
        assert f"vdd     = {vdd:g}" in block and f"temp    = {temp}" in block


def test_the_duty_seed_is_passed_with_at():
    command = crossings.command_for(crossings.CROSSINGS[5], "duty", 3, "settled_seed=10.983")
    assert command[-2:] == ["--at", "settled_seed=10.983"]


# ----------------------------------------------------------------------------
# Seed from a settled run
# ----------------------------------------------------------------------------

SETTLED = "settled fast_wcs: second=0.93, third=0.94, envelope_tau_ns=128.77, settled_amplitude_mv=520.3, seed_v=10.983\n"


def test_seed_of_a_settled_run():
    assert crossings.settled_seed(SETTLED, 0) == pytest.approx(10.983)


@pytest.mark.parametrize("text, returncode", [
    (SETTLED, 1),
    (SETTLED.replace("seed_v=10.983", "seed_v=1O.983"), 0),
    (SETTLED.replace(", seed_v=10.983", ""), 0),
    (SETTLED.replace("seed_v=10.983", "seed_v=-3.2"), 0),
    ("", 0),
])
def test_a_bad_settled_run_gives_no_seed(text, returncode):
    with pytest.raises(crossings.CrossingError):
        crossings.settled_seed(text, returncode)
