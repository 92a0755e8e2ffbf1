# ----------------------------------------------------------------------------
# test_layout_rules.py: layout-rule script on small drawn cases
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_rules.py"

ACTIV, NSD, METAL1, METAL2, PSD, NWELL, TOPMETAL2 = (1, 0), (7, 0), (8, 0), (10, 0), (14, 0), (31, 0), (134, 0)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

class Case:
    def __init__(self, name="case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))
        return self

    def n_plus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        return self.box(NSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    def tie(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)
        return self.box(PSD, left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    def write(self, path):
        self.layout.write(str(path))
        return path


def device(name="case"):
    # an N+ area with a tie beside it, so every case has Activ and Metal1
    case = Case(name).n_plus(0, 0, 2, 2).tie(3, 0, 4, 2)
    return case.box(METAL1, 0, 0, 0.16, 0.16)


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True, cwd=ROOT)
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def spacing(tmp_path, layer, width, run_length, space, neighbour=0.2):
    case = device()
    case.box(layer, 10, 0, 10 + width, run_length)
    case.box(layer, 10 + width + space, 0, 10 + width + space + neighbour, run_length)
    return figures(run(case.write(tmp_path / "spacing.gds")))["wide_space_violations"]


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("far, expected", [(19.0, 0), (21.0, 1)])
def test_tie_distance(tmp_path, far, expected):
    # the far end of the N+ area (x = 0) sets the distance
    case = Case().n_plus(0, 0, 0.5, 2).tie(far, 0, far + 1, 2).box(METAL1, 0, 0, 1, 1)
    found = figures(run(case.write(tmp_path / "tie.gds")))
    assert found["lub_violations"] == expected
    assert found["lub_violations_case"] == expected


def test_tie_distance_diagonal(tmp_path):
    # 15 um in x and y is 21.2 um, outside a square reach
    case = Case().n_plus(0, 0, 1, 1).tie(16, 16, 17, 17).box(METAL1, 0, 0, 1, 1)
    assert figures(run(case.write(tmp_path / "diagonal.gds")))["lub_violations"] == 1


def test_long_n_plus_only_partly_covered(tmp_path):
    case = Case().n_plus(0, 0, 40, 1).tie(-2, 0, -1, 1).box(METAL1, 0, 0, 1, 1)
    assert figures(run(case.write(tmp_path / "long.gds")))["lub_violations"] == 1


def test_n_plus_in_nwell_and_tie_in_nwell(tmp_path):
    # an ntap in NWell needs no tie, and a P+ area in NWell is no tie
    case = Case().n_plus(0, 0, 2, 2).box(NWELL, -1, -1, 3, 3).tie(30, 0, 31, 2)
    case.n_plus(60, 0, 62, 2).tie(64, 0, 65, 2).box(NWELL, 63, -1, 66, 3).box(METAL1, 0, 0, 1, 1)
    found = figures(run(case.write(tmp_path / "wells.gds")))
    assert found["lub_violations"] == 1


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("layer, width, run_length, limit", [
    (METAL1, 0.5, 2.0, 0.22),
    (METAL2, 0.5, 2.0, 0.24),
    (METAL2, 12.0, 12.0, 0.60),
    (TOPMETAL2, 6.0, 60.0, 5.0),
])
def test_space_around_limit(tmp_path, layer, width, run_length, limit):
    assert spacing(tmp_path, layer, width, run_length, limit - 0.01) == 1
    assert spacing(tmp_path, layer, width, run_length, limit + 0.01) == 0


@pytest.mark.parametrize("layer, width, run_length, space", [
    (METAL1, 0.5, 0.9, 0.20),
    (METAL2, 0.5, 0.9, 0.20),
    (METAL2, 12.0, 9.0, 0.50),
    (METAL2, 9.0, 12.0, 0.50),
    (TOPMETAL2, 6.0, 45.0, 4.0),
    (TOPMETAL2, 4.5, 60.0, 4.0),
])
def test_short_run_or_narrow_line(tmp_path, layer, width, run_length, space):
    assert spacing(tmp_path, layer, width, run_length, space) == 0


def test_narrow_lines_do_not_count(tmp_path):
    assert spacing(tmp_path, METAL1, 0.28, 5.0, 0.19, neighbour=0.28) == 0
    assert spacing(tmp_path, METAL2, 0.38, 5.0, 0.21, neighbour=0.38) == 0


def test_narrow_neck_beside_a_wide_pad(tmp_path):
    # only the 0.5 um wide part of the line faces its neighbour over 2 um
    case = device()
    case.box(METAL1, 10, 0, 10.2, 10).box(METAL1, 10, 10, 10.5, 12)
    case.box(METAL1, 10.71, 0, 10.91, 12)
    assert figures(run(case.write(tmp_path / "neck.gds")))["wide_space_violations"] == 1


def test_counts_sum_over_files_and_cells(tmp_path):
    first = device("first").box(METAL1, 10, 0, 10.5, 2).box(METAL1, 10.7, 0, 10.9, 2)
    second = Case("second").n_plus(0, 0, 2, 2).tie(30, 0, 31, 2).box(METAL1, 0, 0, 1, 1)
    found = figures(run(first.write(tmp_path / "a.gds"), second.write(tmp_path / "b.gds")))
    assert found["wide_space_violations_first"] == 1
    assert found["lub_violations_first"] == 0
    assert found["lub_violations_second"] == 1
    assert found["wide_space_violations_second"] == 0
    assert (found["lub_violations"], found["wide_space_violations"]) == (1, 1)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no such file" in result.stderr
    assert "violations" not in result.stdout


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    result = run(path)
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_no_top_cell(tmp_path):
    layout = db.Layout()
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    result = run(path)
    assert result.returncode != 0
    assert "no top cell" in result.stderr


def test_cell_without_active(tmp_path):
    path = Case().box(METAL1, 0, 0, 1, 1).write(tmp_path / "metal_only.gds")
    result = run(path)
    assert result.returncode != 0
    assert "Activ" in result.stderr


def test_one_bad_file_fails_the_run(tmp_path):
    good = device().write(tmp_path / "good.gds")
    result = run(good, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "violations" not in result.stdout
