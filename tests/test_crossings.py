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

def fake_settled(settled, slope=0.6, printed=None):
    """A run function whose envelope drifts by slope % a volt below the settled seed."""
    def run(cases, seeds_by_case, step):
        lines = []
        for corner, _ in cases:
            for seed in seeds_by_case[(corner, None)]:
                drift = slope * (settled - seed) if printed is None else printed
                lines.append(f"settled {corner} seed_try={seed:.6g}: amplitude_mv={40 * seed:.5g}, drift_pct={drift:.5g}")
        return "\n".join(lines), [f"signoff sim settled {step}"]
    return run


def test_seed_of_no_drift_at_a_crossing():
    seed, commands = crossings.settled_seed(crossings.CROSSINGS[5], 0, run=fake_settled(10.983))
    assert seed == pytest.approx(10.983, abs=1e-3)
    assert commands == ["signoff sim settled trial", "signoff sim settled first", "signoff sim settled second"]


@pytest.mark.parametrize("run", [fake_settled(16.5), fake_settled(10.983, printed=0.5),
                                 fake_settled(10.983, slope=-0.6)],
                         ids=["outside the trials", "never settles", "wrong slope"])
def test_a_crossing_without_a_seed_fails(run):
    with pytest.raises(crossings.CrossingError):
        crossings.settled_seed(crossings.CROSSINGS[5], 0, run=run)
