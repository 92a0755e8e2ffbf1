#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pair_symmetry.py: wiring capacitance of XP and XN mirror images
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# nets that trade places when the core is mirrored about its axis
SWAP = {"xp": "xn", "xn": "xp", "gn1": "gn2", "gn2": "gn1", "gp1": "gp2", "gp2": "gp1"}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a capacitance: {text}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def capacitances(text):
    """{(net, net): fF} summed per unordered pair, and the names as written."""
    totals = defaultdict(float)
    written = {}
    for number, line in enumerate(logical_lines(text), 1):
        if not line or line[0] not in "cC":
            continue
        fields = line.split()
        values = [field for field in fields[3:] if "=" not in field]
        if len(fields) < 4 or len(values) != 1:
            raise NetlistError(f"line {number}: capacitor not understood: {line}")
        try:
            value = farads(values[0]) * 1e15
        except NetlistError as error:
            raise NetlistError(f"line {number}: {error}") from None
        first, second = fields[1], fields[2]
        for net in (first, second):
            written.setdefault(net.lower(), net)
        key = tuple(sorted((first.lower(), second.lower())))
        totals[key] += value
    return totals, written


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def image(pair):
    return tuple(sorted(SWAP.get(net, net) for net in pair))


def worst_pair(totals):
    """(difference in fF, pair, image) for the pair that differs most from its image."""
    nets = {net for pair in totals for net in pair}
    if "xp" not in nets or "xn" not in nets:
        raise NetlistError("no capacitance on XP or XN")
    worst = (0.0, None, None)
    for pair in sorted(totals):
        mirrored = image(pair)
        difference = abs(totals[pair] - totals.get(mirrored, 0.0))
        if difference > worst[0]:
            # name the larger side first
            if totals.get(mirrored, 0.0) > totals[pair]:
                pair, mirrored = mirrored, pair
            worst = (difference, pair, mirrored)
    return worst


def main():
    parser = argparse.ArgumentParser(description="largest XP/XN mirror difference of wiring capacitance")
    parser.add_argument("netlist", type=Path)
    args = parser.parse_args()

    try:
        text = args.netlist.read_text()
        totals, written = capacitances(text)
        difference, pair, mirrored = worst_pair(totals)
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
