# ----------------------------------------------------------------------------
# test_layout_sizes.py: layout size tables against the schematics
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "bawosc_layout.py"


def size_table(text, name):
    """The {key: value} table called name in the layout script."""
    match = re.search(rf"^{name} = \{{(.*?)^\}}", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError(f"no table {name}")
    return {key: float(value) for key, value in re.findall(r'"(\w+)":\s*([0-9.]+)', match.group(1))}


def devices(path):
    """{instance: {parameter: value in um}} from a cell's SPICE."""
    found = {}
    for line in path.read_text().splitlines():
        if re.match(r"X\w+\s", line):
            name = line.split()[0]
            found[name] = {key: float(number) for key, number in re.findall(r"\b(w|l|ng)=([0-9.]+)u?", line)}
    return found


def pairs():
    text = SCRIPT.read_text()
    core, bias = size_table(text, "CORE"), size_table(text, "BIAS")
    cells = devices(ROOT / "cells" / "bawosc_core.spice")
    cells.update(devices(ROOT / "cells" / "bawosc_bias.spice"))
    yield "cp_side", core["cp_side"], cells["XCP1"]["w"]
    yield "cn_side", core["cn_side"], cells["XCN2"]["l"]
    yield "rp_l", core["rp_l"], cells["XRP1"]["l"]
    yield "rn_l", core["rn_l"], cells["XRN2"]["l"]
    yield "rc_l", core["rc_l"], cells["XRC1"]["l"]
    yield "tail", core["tail_finger_w"] * 25, cells["XTN"]["w"]
    yield "nmos", core["nmos_finger_w"] * core["nmos_fingers"], cells["XMN1"]["w"]
    yield "pmos", core["pmos_finger_w"] * core["pmos_fingers"], cells["XMP2"]["w"]
    yield "rt_l", bias["rt_l"], cells["XRT"]["l"]
    yield "cvbn_side", bias["cvbn_side"], cells["XCVBN"]["w"]
    yield "sref_w", bias["sref_w"], cells["XSREF1"]["w"]


@pytest.mark.parametrize("name, drawn, schematic", list(pairs()), ids=lambda item: str(item))
def test_drawn_size_matches_schematic(name, drawn, schematic):
    # LVS allows 1 %, and the PMOS fingers round 14/6 um down to 2.33 um.
    assert drawn == pytest.approx(schematic, rel=0.01), name


def test_table_reader_finds_values():
    text = 'CORE = {\n    "cp_side":  8.0,   # CP\n    "rc_l": 16,\n}\n'
    assert size_table(text, "CORE") == {"cp_side": 8.0, "rc_l": 16.0}


def test_table_reader_catches_double_size():
    text = 'CORE = {\n    "cp_side":  16.0,\n}\n'
    assert size_table(text, "CORE")["cp_side"] != pytest.approx(8.0, rel=0.01)


def test_missing_table_fails():
    with pytest.raises(ValueError):
        size_table("BIAS = {\n}\n", "CORE")
