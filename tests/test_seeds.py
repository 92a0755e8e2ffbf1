# ----------------------------------------------------------------------------
# test_seeds.py: settled seeds chosen by supply
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import seeds  # noqa: E402

OUTPUT = (ROOT / "tests/cases/settled_sim_output.txt").read_text()
CORNERS = """
[[corner]]
name = "typ"
vdd  = 1.2
[[corner]]
name = "slow"
vdd  = 1.08
[[corner]]
name = "fast"
vdd  = 1.32
"""


def choose(expression, vdd):
    """Evaluates the ngspice conditional the way the simulator reads it."""
    text = expression.strip("{}").replace("vdd", repr(vdd))
    while "?" in text:
        condition, _, rest = text.partition(" ? ")
        value, _, other = rest.partition(" : ")
        text = value if eval(condition) else other.strip("()")
    return float(text)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_runs_read_by_corner_supply_and_seed():
    found = seeds.parse_settled(OUTPUT)
    assert len(found) == 10
    assert found[("typ", 1.08, 8.0)] == (1.1911, 390.99)
    assert found[("slow", None, 12.0)] == (-1.436, 480.16)
    assert seeds.run_at(found, ("typ", 1.32), 12.0) == (-0.29903, 518.35)


def test_zero_drift_between_two_trials():
    # 8 + 4 * 1.1911 / (1.1911 + 1.604)
    assert seeds.zero_drift({8.0: 1.1911, 12.0: -1.604}) == pytest.approx(9.7045, abs=1e-4)
    assert seeds.zero_drift({12.0: -1.604, 8.0: 1.1911}) == pytest.approx(9.7045, abs=1e-4)


def test_zero_drift_takes_the_closest_bracket():
    # the closest pair gives 9.875; the outer trials alone would give 10.667
    points = {8.0: 2.0, 12.0: -1.0, 9.5: 0.3, 10.0: -0.1}
    assert seeds.zero_drift(points) == pytest.approx(9.875)


@pytest.mark.parametrize("points", [{8.0: 0.5, 12.0: 0.1}, {8.0: -0.5, 12.0: -0.9}, {8.0: -1.0, 12.0: 1.0}, {}],
                         ids=["both rising", "both falling", "wrong slope", "none"])
def test_zero_drift_refuses_an_unbracketed_seed(points):
    with pytest.raises(seeds.SeedError):
        seeds.zero_drift(points)


def test_tables_by_supply():
    result = {("typ", None): (10.6, 481.0, 0.01), ("slow", None): (8.7, 398.0, -0.02),
              ("fast", None): (9.3, 420.0, 0.03), ("typ", 1.08): (9.7, 431.0, 0.0),
              ("typ", 1.32): (11.3, 515.0, 0.02)}
    by_corner, typical = seeds.tables(result, seeds.corner_supplies(CORNERS))
    assert by_corner[1.32] == ("fast", 9.3, 420.0, 0.03)
    assert typical[1.32] == ("typ at 1.32 V", 11.3, 515.0, 0.02)
    assert typical[1.2] == by_corner[1.2] == ("typ", 10.6, 481.0, 0.01)


@pytest.mark.parametrize("vdd, seed", [(1.08, 7.0), (1.2, 9.0), (1.32, 11.0)])
def test_each_supply_takes_its_own_seed(vdd, seed):
    expression = seeds.seed_expression({1.2: 9.0, 1.08: 7.0, 1.32: 11.0})
    assert choose(expression, vdd) == seed


def test_order_of_the_table_does_not_matter():
    forward = seeds.seed_expression({1.08: 11.0, 1.2: 7.0, 1.32: 9.0})
    backward = seeds.seed_expression({1.32: 9.0, 1.2: 7.0, 1.08: 11.0})
    assert forward == backward
    assert choose(forward, 1.08) == 11.0
    assert choose(forward, 1.32) == 9.0


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def without(prefix):
    return "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(prefix))


@pytest.mark.parametrize("prefix, case, seed", [("settled slow seed_try=8.0:", ("slow", None), 8.0),
                                                ("settled typ seed_try=12.0 vdd=1.32:", ("typ", 1.32), 12.0),
                                                ("settled typ seed_try=8.0:", ("typ", None), 8.0)])
def test_a_missing_run_fails(prefix, case, seed):
    found = seeds.parse_settled(without(prefix))
    with pytest.raises(seeds.SeedError):
        seeds.run_at(found, case, seed)


def test_a_missing_case_fails():
    result = {("typ", None): (10.6, 481.0, 0.01), ("slow", None): (8.7, 398.0, -0.02),
              ("fast", None): (9.3, 420.0, 0.03), ("typ", 1.08): (9.7, 431.0, 0.0)}
    with pytest.raises(seeds.SeedError):
        seeds.tables(result, seeds.corner_supplies(CORNERS))


def test_a_garbled_value_fails():
    with pytest.raises(seeds.SeedError):
        seeds.parse_settled("settled typ seed_try=8.0: amplitude_mv=474.4, drift_pct=0.1x\n")


def test_a_run_without_a_drift_fails():
    with pytest.raises(seeds.SeedError):
        seeds.parse_settled("settled typ seed_try=8.0: early=0.92, late=0.93\n")


def test_a_run_without_a_seed_fails():
    with pytest.raises(seeds.SeedError):
        seeds.parse_settled("settled typ: amplitude_mv=474.4, drift_pct=0.1\n")


def test_an_implausible_amplitude_fails():
    with pytest.raises(seeds.SeedError):
        seeds.parse_settled("settled typ seed_try=8.0: amplitude_mv=-474.4, drift_pct=0.1\n")


def test_two_corners_on_one_supply_fail():
    with pytest.raises(seeds.SeedError):
        seeds.corner_supplies(CORNERS.replace("1.32", "1.2"))


def test_no_corners_fail():
    with pytest.raises(seeds.SeedError):
        seeds.corner_supplies("")


def test_the_committed_seeds_cover_every_supply():
    text = (ROOT / "benches/seeds.spice").read_text()
    supplies = seeds.corner_supplies((ROOT / "signoff/bawosc.limits.toml").read_text())
    for name in ("settled_seed", "pushing_seed"):
        line = next(line for line in text.splitlines() if line.startswith(f".param {name} "))
        for vdd in supplies.values():
            assert 1 < choose(line.split("=", 1)[1].strip(), vdd) < 20


# ----------------------------------------------------------------------------
# Stale table
# ----------------------------------------------------------------------------

def test_the_committed_seeds_are_not_stale():
    # run make seeds after a change to any listed input
    assert seeds.stale_inputs((ROOT / "benches/seeds.spice").read_text()) == []


def table_of(root):
    return "\n".join(f"* input {name} sha256 {seeds.digest(root / name)}" for name in seeds.INPUTS)


def copy_inputs(tmp_path):
    for name in seeds.INPUTS:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes((ROOT / name).read_bytes())


def test_a_changed_input_is_stale(tmp_path):
    copy_inputs(tmp_path)
    table = table_of(tmp_path)
    assert seeds.stale_inputs(table, tmp_path) == []
    core = tmp_path / "cells/bawosc_core.spice"
    core.write_text(core.read_text() + "* one more line\n")
    assert seeds.stale_inputs(table, tmp_path) == ["cells/bawosc_core.spice"]


def test_a_missing_input_is_stale(tmp_path):
    copy_inputs(tmp_path)
    table = table_of(tmp_path)
    (tmp_path / "benches/bvd.spice").unlink()
    assert seeds.stale_inputs(table, tmp_path) == ["benches/bvd.spice"]


def test_an_unlisted_input_is_stale(tmp_path):
    copy_inputs(tmp_path)
    table = "\n".join(line for line in table_of(tmp_path).splitlines() if "layout/" not in line)
    assert seeds.stale_inputs(table, tmp_path) == ["layout/bawosc_layout.py"]


def test_a_table_without_inputs_fails():
    with pytest.raises(seeds.SeedError):
        seeds.stale_inputs(".param settled_seed = {9.9}")


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def curved_run(settled):
    """Runs whose drift bends with the seed, as an oscillator's does."""
    def run(cases, seeds_by_case, step):
        lines = []
        for corner, vdd in cases:
            for seed in seeds_by_case[(corner, vdd)]:
                error = settled[(corner, vdd)] - seed
                at = f"seed_try={seed:.6g}" + ("" if vdd is None else f" vdd={vdd:g}")
                lines.append(f"settled {corner} {at}: amplitude_mv={45 * seed:.5g}, "
                             f"drift_pct={0.5 * error + 0.02 * error ** 3:.5g}")
        return "\n".join(lines), [step]
    return run


def test_search_finds_each_case_its_seed():
    settled = {("slow", None): 10.12, ("typ", 1.32): 12.89}
    result, commands = seeds.search(list(settled), run=curved_run(settled))
    assert commands == ["trial", "first", "second"]
    for case, seed in settled.items():
        assert result[case][0] == pytest.approx(seed, abs=0.1)
        assert abs(result[case][2]) <= seeds.DRIFT_LIMIT_PCT


def test_search_refuses_a_seed_outside_the_trials():
    with pytest.raises(seeds.SeedError):
        seeds.search([("typ", None)], run=curved_run({("typ", None): 16.0}))
