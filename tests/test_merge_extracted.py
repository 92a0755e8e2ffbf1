# ----------------------------------------------------------------------------
# test_merge_extracted.py: finger merging of Magic's netlists
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import merge_extracted as merge_module  # noqa: E402

HEAD = ".subckt cell A B G VDD VSS\n"
TAIL = ".ends cell\n"


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("XM")]


def params(line):
    return {key: merge_module.value(val) for key, val in re.findall(r"(\w+)=(\S+)", line)}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_fingers_merge_in_both_orientations():
    text = HEAD + (
        "X0 A G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n"
        "X1 VSS G A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n"
        "X2 A G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n"
        "Cw0 A VSS 1.5e-15\n"
    ) + TAIL
    out, counts = merge_module.merge(text)
    lines = device_lines(out)
    assert len(lines) == 1
    found = params(lines[0])
    assert found["w"] == pytest.approx(6e-6)
    assert found["ng"] == 3
    assert counts["mos_in"] == 3 and counts["mos_out"] == 1
    assert "Cw0 A VSS 1.5e-15" in out


def test_lumped_junction_is_shared_and_kept():
    # Magic puts node A's whole area on the dummy on VSS. Dropping that
    # dummy must leave all 10.38 pm2 of A on the two real devices, split by
    # width.
    text = HEAD + (
        "X0 A G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n"
        "X1 A G2 VSS VSS sg13_lv_nmos ad=0p pd=0u as=0.38p ps=2.38u w=6u l=1u\n"
        "X2 VSS VSS A VSS sg13_lv_nmos ad=0 pd=0 as=10p ps=40u w=2u l=1u\n"
        "X3 VSS VSS VSS VSS sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=1u\n"
    ) + TAIL
    out, counts = merge_module.merge(text)
    lines = [line for line in device_lines(out) if " G" in line]
    assert counts["dummies"] == 1
    areas = {}
    for line in lines:
        found = params(line)
        assert line.split()[1] == "A"
        areas[found["w"]] = found["ad"]
    assert len(areas) == 2
    # X2 is an off device on A, not a dummy, and keeps its own share
    total = sum(areas.values())
    assert areas[6e-6] == pytest.approx(3 * areas[2e-6])
    assert total == pytest.approx(10.38e-12 * 8 / 10)


def test_dummy_on_a_signal_net_is_kept():
    # Dummies shorted to TAIL load it with their gate capacitance, so they
    # stay, merged into one device; those wholly on their bulk go.
    text = HEAD + (
        "X0 A G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n"
        "X1 A A A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n"
        "X2 A A A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n"
        "X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=1u\n"
    ) + TAIL
    out, counts = merge_module.merge(text)
    lines = device_lines(out)
    assert counts["dummies"] == 1
    assert len(lines) == 2
    kept = [params(line) for line in lines if line.split()[1:4] == ["A", "A", "A"]]
    assert len(kept) == 1 and kept[0]["ng"] == 2 and kept[0]["w"] == pytest.approx(4e-6)


def test_gate_groups_stay_apart():
    text = HEAD + (
        "X0 A G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n"
        "X1 A B VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n"
        "X2 A B VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n"
    ) + TAIL
    out, _ = merge_module.merge(text)
    widths = sorted(params(line)["w"] for line in device_lines(out))
    assert widths == pytest.approx([2e-6, 4e-6])


def test_mos_capacitor_keeps_its_area():
    text = HEAD + "X0 A G A VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u\n" + TAIL
    out, counts = merge_module.merge(text)
    found = params(device_lines(out)[0])
    assert counts["dummies"] == 0
    assert found["ad"] + found["as"] == pytest.approx(2e-12)


def test_shorted_passives_dropped_others_kept():
    text = HEAD + (
        "X0 VDD VDD VSS rppd l=5u w=0.5u b=0\n"
        "X1 A B VSS rppd l=5u w=0.5u b=0\n"
        "X2 A B cap_cmim l=8u w=8u\n"
    ) + TAIL
    out, counts = merge_module.merge(text)
    assert counts["passives_dropped"] == 1
    assert "X1 A B VSS rppd" in out and "X2 A B cap_cmim" in out
    assert "X0 VDD VDD" not in out


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("body", [
    "X0 A G VSS VSS sg13_lv_nmos pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n",
    "X0 A G VSS VSS sg13_lv_nmos ad=0.38q pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n",
    "X0 A G VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n",
    "X0 A G VSS VSS mystery_device w=2u\n",
])
def test_garbled_device_fails(body):
    with pytest.raises(merge_module.NetlistError):
        merge_module.merge(HEAD + body + TAIL)


def test_missing_subckt_fails():
    with pytest.raises(merge_module.NetlistError):
        merge_module.merge("X0 A G VSS VSS sg13_lv_nmos w=2u l=1u\n")


def test_missing_file_fails(tmp_path):
    assert merge_module.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


# ----------------------------------------------------------------------------
# Count against the schematic
# ----------------------------------------------------------------------------

SCHEMATIC = HEAD + (
    "XT A G VSS VSS sg13_lv_nmos w=6u l=1u ng=3 ad=1p as=1p pd=1u ps=1u $ three units\n"
    "XR A B VSS rppd w=0.5u l=5u\n"
) + TAIL


def test_count_matches_schematic():
    text = HEAD + "".join(
        f"X{i} A G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n" for i in range(3)
    ) + TAIL
    merged, _ = merge_module.merge(text)
    merge_module.compare(merged, SCHEMATIC)


def test_missing_finger_fails_the_count():
    text = HEAD + "".join(
        f"X{i} A G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n" for i in range(2)
    ) + TAIL
    merged, _ = merge_module.merge(text)
    with pytest.raises(merge_module.NetlistError):
        merge_module.compare(merged, SCHEMATIC)


def test_split_group_fails_the_count():
    text = HEAD + (
        "X0 A G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n"
        "X1 A G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n"
        "X2 A G2 VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u\n"
    ) + TAIL
    merged, _ = merge_module.merge(text)
    with pytest.raises(merge_module.NetlistError):
        merge_module.compare(merged, SCHEMATIC)
