# ----------------------------------------------------------------------------
# test_pair_symmetry.py: XP/XN mirror capacitance script on small netlists
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "pair_symmetry.py"
CASES = ROOT / "tests" / "cases"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def printed(result, name):
    assert result.returncode == 0, result.stderr
    match = re.search(rf"^{name} = (\S+)$", result.stdout, re.MULTILINE)
    assert match, result.stdout
    return float(match.group(1))


def figure(result):
    return printed(result, "pair_asymmetry_ff")


def spread(result):
    return printed(result, "pair_net_spread_ff")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_asymmetry():
    # XP-tail sums 1.5f and 100a against 1.2e-15 on XN-tail
    result = run(CASES / "pair_asymmetric.spice")
    assert figure(result) == pytest.approx(0.4, abs=1e-3)
    assert re.search(r"^# worst pair tail-XP 1\.6000 fF, image tail-XN 1\.2000 fF", result.stdout, re.MULTILINE)


def test_order_does_not_matter():
    first = run(CASES / "pair_worst_first.spice")
    last = run(CASES / "pair_worst_last.spice")
    assert figure(first) == pytest.approx(0.3, abs=1e-3)
    assert figure(last) == pytest.approx(0.3, abs=1e-3)
    assert "gn2" in first.stdout.splitlines()[1] and "gn2" in last.stdout.splitlines()[1]


def test_symmetric_netlist_gives_zero():
    result = run(CASES / "pair_symmetric.spice")
    assert figure(result) == 0.0
    assert spread(result) == 0.0


@pytest.mark.parametrize("name", ["pair_spread.spice", "pair_spread_reversed.spice"])
def test_net_spread_sums_small_differences(name):
    # XP differs by 0.045 fF three times, gn1 by 0.1 fF once
    result = run(CASES / name)
    assert figure(result) == pytest.approx(0.1, abs=1e-4)
    assert "gn1-VSS" in result.stdout
    assert spread(result) == pytest.approx(0.135, abs=1e-4)
    assert re.search(r"^# worst net XN and its image XP$", result.stdout, re.MULTILINE)


def test_net_spread_known_answer():
    # XP-tail 1.6 fF against 1.2 fF, XP-VSS and gn2-XP 0.05 fF each
    assert spread(run(CASES / "pair_asymmetric.spice")) == pytest.approx(0.5, abs=1e-4)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["no_such_netlist.spice", "pair_garbled.spice", "pair_no_pads.spice"])
def test_bad_input_fails(name):
    result = run(CASES / name)
    assert result.returncode != 0
    assert "pair_asymmetry_ff" not in result.stdout
    assert "pair_net_spread_ff" not in result.stdout
