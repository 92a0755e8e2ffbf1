#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_rules.py: latch-up tie distance and wide-metal spacing
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# SG13G2 layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

ACTIV       = (1, 0)
CONT        = (6, 0)
NSD         = (7, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL1   = (126, 0)
TOPMETAL2   = (134, 0)

# every drawn analog cell has devices and first metal
REQUIRED = {"Activ": ACTIV, "Metal1": METAL1}

# ----------------------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------------------

TIE_DISTANCE = 20.0
CIRCLE_POINTS = 128

# (rule, layer name, layer, space, wider than, run above)
WIDE_SPACE_RULES = [
    ("M1.e",   "Metal1",    METAL1,    0.22, 0.30,  1.0),
    ("M1.f",   "Metal1",    METAL1,    0.60, 10.0, 10.0),
    ("M2.e",   "Metal2",    METAL2,    0.24, 0.39,  1.0),
    ("M2.f",   "Metal2",    METAL2,    0.60, 10.0, 10.0),
    ("M3.e",   "Metal3",    METAL3,    0.24, 0.39,  1.0),
    ("M3.f",   "Metal3",    METAL3,    0.60, 10.0, 10.0),
    ("M4.e",   "Metal4",    METAL4,    0.24, 0.39,  1.0),
    ("M4.f",   "Metal4",    METAL4,    0.60, 10.0, 10.0),
    ("M5.e",   "Metal5",    METAL5,    0.24, 0.39,  1.0),
    ("M5.f",   "Metal5",    METAL5,    0.60, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", TOPMETAL2, 5.00, 5.0,  50.0),
]


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutError(f"{path}: cannot be read ({error})") from error
    tops = list(layout.top_cells())
    if not tops:
        raise LayoutError(f"{path}: no top cell")
    return layout, tops


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def check_required(layout, cell, path):
    for name, layer in REQUIRED.items():
        if flat_region(layout, cell, layer).is_empty():
            raise LayoutError(f"{path}: cell {cell.name} has no {name} ({layer[0]}/{layer[1]}) shapes")


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def circle(radius):
    # Vertices on the circle, so the polygon lies inside it and never
    # accepts a point farther than the radius.
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ]
    return db.Polygon(points)


def tie_violations(layout, cell):
    activ = flat_region(layout, cell, ACTIV)
    psd = flat_region(layout, cell, PSD)
    nsd_block = flat_region(layout, cell, NSD_BLOCK)
    nwell = flat_region(layout, cell, NWELL)
    pwell_block = flat_region(layout, cell, PWELL_BLOCK)

    # N+ and tie as the kit derives them
    outside_wells = nwell + pwell_block
    n_plus = (activ - (psd + nsd_block)) - outside_wells
    ties = (activ & psd) - outside_wells

    if ties.is_empty():
        uncovered = n_plus
    else:
        reach = ties.minkowski_sum(circle(to_dbu(layout, TIE_DISTANCE)))
        reach.merge()
        uncovered = n_plus - reach
    uncovered.merge()
    return list(uncovered.each())


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

def covered_length(edge, along):
    return sum(part.length() for part in (db.Edges([edge]) & along).each())


def wide_space_violations(layout, cell, rule):
    _, _, layer, space, width, run = rule
    metal = flat_region(layout, cell, layer)
    if metal.is_empty():
        return []

    # Sides of the parts wider than the limit: an opening by half the width
    # keeps them, and only its edges on the metal outline are real sides.
    half = to_dbu(layout, width) // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_sides = wide.edges() & metal.edges()

    found = []
    pairs = metal.space_check(to_dbu(layout, space), False, db.Metrics.Projection)
    for pair in pairs.each():
        facing = max(covered_length(pair.first, wide_sides), covered_length(pair.second, wide_sides))
        if facing > to_dbu(layout, run):
            found.append(pair)
    return found


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def figure_name(text):
    return re.sub(r"\W", "_", text)


def measure_file(path):
    layout, tops = read_layout(path)
    results = []
    for cell in tops:
        check_required(layout, cell, path)
        ties = tie_violations(layout, cell)
        spacing = {rule[0]: wide_space_violations(layout, cell, rule) for rule in WIDE_SPACE_RULES}
        results.append((cell.name, layout.dbu, ties, spacing))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)

    try:
        measured = [(path, measure_file(path)) for path in args.gds]
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    total_ties = 0
    total_spacing = 0
    for path, cells in measured:
        for name, dbu, ties, spacing in cells:
            for area in ties:
                box = area.bbox()
                print(f"# LU.b {name}: N+ from ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
                      f"to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um is over "
                      f"{TIE_DISTANCE:g} um from a substrate tie")
            for rule, pairs in spacing.items():
                for pair in pairs:
                    box = pair.bbox()
                    print(f"# {rule} {name}: {pair.distance() * dbu:.3f} um space near "
                          f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um")

            count_spacing = sum(len(pairs) for pairs in spacing.values())
            label = figure_name(name)
            print(f"lub_violations_{label} = {len(ties)}")
            print(f"wide_space_violations_{label} = {count_spacing}")
            total_ties += len(ties)
            total_spacing += count_spacing

    print(f"lub_violations = {total_ties}")
    print(f"wide_space_violations = {total_spacing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
