#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pair_symmetry.py: wiring capacitance of XP and XN mirror images
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from merge_extracted import NetlistError, logical_lines, value  # noqa: E402

# nets that trade places when the core is mirrored about its axis
SWAP = {"xp": "xn", "xn": "xp", "gn1": "gn2", "gn2": "gn1", "gp1": "gp2", "gp2": "gp1"}


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def capacitances(text):
    """{(net, net): fF} summed per unordered pair, and the names as written."""
    totals = defaultdict(float)
    written = {}
    for number, line in enumerate(logical_lines(text), 1):
        line = line.strip()
        if not line or line[0] not in "cC":
            continue
        fields = line.split()
        values = [field for field in fields[3:] if "=" not in field]
        if len(fields) < 4 or len(values) != 1:
            raise NetlistError(f"line {number}: capacitor not understood: {line}")
        try:
            femtofarads = value(values[0]) * 1e15
        except NetlistError as error:
            raise NetlistError(f"line {number}: {error}") from None
        first, second = fields[1], fields[2]
        for net in (first, second):
            written.setdefault(net.lower(), net)
        key = tuple(sorted((first.lower(), second.lower())))
        totals[key] += femtofarads
    return totals, written


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# unnamed nets are written net_<x>_<y>, with n for minus and _ for the point
PLACED = re.compile(r"^net_(n?\d+_\d+)_(n?\d+_\d+)$")


def coordinate(text):
    return float(text.replace("n", "-").replace("_", "."))


def placed_images(nets):
    """{net: image} for unnamed nets, paired by rank from each end of their row."""
    rows = defaultdict(list)
    for net in nets:
        match = PLACED.match(net)
        if match:
            rows[coordinate(match.group(2))].append((coordinate(match.group(1)), net))
    images = {}
    for row in rows.values():
        row.sort()
        left = [net for x, net in row if x < 0]
        right = [net for x, net in row if x >= 0]
        # only a row with as many nets on each side of the axis is paired
        if len(left) != len(right):
            continue
        for first, second in zip(left, reversed(right)):
            images[first], images[second] = second, first
    return images


def image(pair, swap=SWAP):
    return tuple(sorted(swap.get(net, net) for net in pair))


def swaps(totals):
    nets = {net for pair in totals for net in pair}
    if "xp" not in nets or "xn" not in nets:
        raise NetlistError("no capacitance on XP or XN")
    return {**placed_images(nets), **SWAP}


def worst_pair(totals):
    """(difference in fF, pair, image) for the pair that differs most from its image."""
    swap = swaps(totals)
    worst = (0.0, None, None)
    for pair in sorted(totals):
        mirrored = image(pair, swap)
        difference = abs(totals[pair] - totals.get(mirrored, 0.0))
        if difference > worst[0]:
            # name the larger side first
            if totals.get(mirrored, 0.0) > totals[pair]:
                pair, mirrored = mirrored, pair
            worst = (difference, pair, mirrored)
    return worst


def worst_net(totals):
    """(summed difference in fF, net) for the swapped net whose wiring differs most from its image's."""
    swap = swaps(totals)
    worst = (0.0, None)
    for net in sorted(SWAP):
        pairs = {pair for pair in totals if net in pair}
        pairs |= {image(pair, swap) for pair in totals if net in image(pair, swap)}
        spread = sum(abs(totals.get(pair, 0.0) - totals.get(image(pair, swap), 0.0)) for pair in pairs)
        if spread > worst[0] + 1e-12:
            worst = (spread, net)
    return worst


def main():
    parser = argparse.ArgumentParser(description="XP/XN mirror differences of wiring capacitance")
    parser.add_argument("netlist", type=Path)
    args = parser.parse_args()

    try:
        text = args.netlist.read_text()
        totals, written = capacitances(text)
        difference, pair, mirrored = worst_pair(totals)
        spread, net = worst_net(totals)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"pair_symmetry: {error}", file=sys.stderr)
        return 1

    print(f"pair_asymmetry_ff = {difference:.4f}")
    if pair is None:
        print("# every pair equals its image")
    else:
        name = "-".join(written.get(net, net) for net in pair)
        image_name = "-".join(written.get(net, net) for net in mirrored)
        print(f"# worst pair {name} {totals.get(pair, 0.0):.4f} fF, image {image_name} "
              f"{totals.get(mirrored, 0.0):.4f} fF")

    # A kick follows the sum of a net's differences, not the largest one.
    print(f"pair_net_spread_ff = {spread:.4f}")
    if net is not None:
        print(f"# worst net {written.get(net, net)} and its image {written.get(SWAP[net], SWAP[net])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
