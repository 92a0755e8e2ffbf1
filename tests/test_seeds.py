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

def test_seeds_from_the_printed_runs():
    found = seeds.parse_settled(OUTPUT)
    assert found[("slow", None)] == (8.5207, 406.38)
    assert found[("typ", 1.32)] == (10.469, 500.64)
    by_corner, typical = seeds.tables(found, seeds.corner_supplies(CORNERS))
    assert by_corner[1.32][1] == 8.5509
    assert typical[1.32][1] == 10.469
    assert typical[1.2][1] == by_corner[1.2][1] == 9.9227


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


@pytest.mark.parametrize("prefix", ["settled slow:", "settled typ vdd=1.32:", "settled typ:"])
def test_a_missing_run_fails(prefix):
    with pytest.raises(seeds.SeedError):
        seeds.tables(seeds.parse_settled(without(prefix)), seeds.corner_supplies(CORNERS))


def test_a_garbled_value_fails():
    with pytest.raises(seeds.SeedError):
        seeds.parse_settled("settled typ: settled_amplitude_mv=474.4, seed_v=9.9x\n")


def test_a_run_without_a_seed_fails():
    with pytest.raises(seeds.SeedError):
        seeds.parse_settled("settled typ: second=0.92, third=0.93\n")


def test_an_implausible_seed_fails():
    with pytest.raises(seeds.SeedError):
        seeds.parse_settled("settled typ: settled_amplitude_mv=-474.4, seed_v=-9.92\n")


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
