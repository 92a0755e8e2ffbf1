# ----------------------------------------------------------------------------
# test_decks.py: netlist and deck rules read from the sources
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = sorted(ROOT.glob("cells/*.spice")) + sorted(ROOT.glob("benches/**/*.sp*"))
DECKS = sorted(ROOT.glob("benches/**/*.sp"))


def logical_lines(path):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def own_subcircuits():
    names = set()
    for path in NETLISTS:
        for line in logical_lines(path):
            match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
            if match:
                names.add(match.group(1).lower())
    return names


def instances(path):
    for line in logical_lines(path):
        if re.match(r"\s*x", line, re.IGNORECASE):
            fields = line.split()
            model = next((field for field in fields[1:] if "=" not in field and field.lower() in KNOWN), None)
            yield fields, model, line


KNOWN = own_subcircuits() | {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "rhigh"}


def test_netlists_found():
    assert len(NETLISTS) > 10 and len(own_subcircuits()) >= 5


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_mos_junction_areas(path):
    for fields, model, line in instances(path):
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            given = {field.split("=")[0].lower() for field in fields if "=" in field}
            assert {"ad", "as", "pd", "ps"} <= given, f"{path.name}: {line[:70]}"


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.name)
def test_no_multiplier_on_own_subcircuits(path):
    own = own_subcircuits()
    for fields, model, line in instances(path):
        if model in own:
            assert not any(field.lower().startswith("m=") for field in fields), f"{path.name}: {line[:70]}"


# standby and the AC loop bench keep the resonator only as a load
NOT_RINGING = {"standby", "buffer_loop"}

# records that run at half the step on purpose
HALF_STEP = {"lm_select", "wake_half_step"}


def resonator_decks():
    return [path for path in DECKS if path.stem not in NOT_RINGING
            and ("bvd.spice" in path.read_text() or "harness.spice" in path.read_text())]


def test_resonator_decks_found():
    names = {path.stem for path in resonator_decks()}
    assert {"wake", "supply", "pushing", "duty", "wake_half_step"} <= names


@pytest.mark.parametrize("path", resonator_decks(), ids=lambda path: path.name)
def test_resonator_method_and_step(path):
    text = path.read_text()
    assert re.search(r"^\.option.*method\s*=\s*trap", text, re.MULTILINE | re.IGNORECASE), path.name
    for line in logical_lines(path):
        fields = line.split()
        if fields[0].lower() == ".tran":
            step = ("2p", "2e-12") if path.stem in HALF_STEP else ("4p", "4e-12")
            assert len(fields) >= 5 and fields[4].lower() in step, f"{path.name}: {line}"


@pytest.mark.parametrize("path", DECKS, ids=lambda path: path.name)
def test_one_thread(path):
    assert re.search(r"set\s+num_threads\s*=\s*1", path.read_text()), path.name
