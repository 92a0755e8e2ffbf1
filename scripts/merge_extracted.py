#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_extracted.py: parallel fingers merged, shorted dummies dropped
# ----------------------------------------------------------------------------

# Magic writes one MOS a gate stripe and lumps a node's whole junction area on
# one of them. Parallel fingers become one multi-finger device here, and
# every node's junction area and perimeter are shared again over the devices
# left on it in proportion to their width, so the junction capacitance of
# each node stays what Magic extracted. Wiring capacitors are kept as written.
#
# A dummy with every terminal on its bulk does nothing and is dropped. A
# dummy shorted to another net (the tail dummies on TAIL) still loads that
# net with its gate-to-bulk capacitance, about 4 % of G/Gcrit in the core,
# so such dummies are merged like any other fingers and kept.

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
TWO_TERMINAL = ("cap_cmim", "rppd", "rhigh", "rsil")

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def spice(number):
    return f"{number:.6g}"


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def split_device(line):
    tokens = re.split(r"\s\$|;", line, maxsplit=1)[0].split()
    for index, token in enumerate(tokens[1:], start=1):
        if token in MOS_MODELS or token in TWO_TERMINAL:
            params = {}
            for item in tokens[index + 1:]:
                if "=" not in item:
                    raise NetlistError(f"parameter without a value: {line}")
                key, text = item.split("=", 1)
                params[key.lower()] = text
            return tokens[0], tokens[1:index], token, params
    return None


def read_subckt(text):
    lines = logical_lines(text)
    header = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    footer = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(header) != 1 or len(footer) != 1 or footer[0] < header[0]:
        raise NetlistError("expected exactly one .subckt with its .ends")
    return lines[:header[0] + 1], lines[header[0] + 1:footer[0]], lines[footer[0]:]


# ----------------------------------------------------------------------------
# Merging
# ----------------------------------------------------------------------------

def mos_record(name, nodes, model, params):
    if len(nodes) != 4:
        raise NetlistError(f"{name}: a MOS needs four nodes")
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise NetlistError(f"{name}: no {key}")
    fingers = int(round(value(params.get("ng", "1"))))
    return {
        "name": name, "model": model,
        "d": nodes[0], "g": nodes[1], "s": nodes[2], "b": nodes[3],
        "w": value(params["w"]), "l": value(params["l"]), "ng": fingers,
        "ad": value(params["ad"]), "as": value(params["as"]),
        "pd": value(params["pd"]), "ps": value(params["ps"]),
        "extra": {k: v for k, v in params.items()
                  if k not in ("w", "l", "ng", "ad", "as", "pd", "ps", "m")},
        "m": params.get("m"),
    }


def merge(text):
    head, body, tail = read_subckt(text)
    kept, mos = [], []
    counts = {"mos_in": 0, "mos_out": 0, "dummies": 0, "passives_dropped": 0}

    for line in body:
        if not line.strip() or line.lstrip().startswith("*"):
            kept.append(line)
            continue
        device = split_device(line) if line[0] in "Xx" else None
        if device is None:
            if line[0] in "Xx":
                raise NetlistError(f"unknown device: {line}")
            kept.append(line)
            continue
        name, nodes, model, params = device
        if model in MOS_MODELS:
            record = mos_record(name, nodes, model, params)
            if record["m"] not in (None, "1"):
                raise NetlistError(f"{name}: m= is not expected from Magic")
            mos.append(record)
            counts["mos_in"] += 1
        elif nodes[0] == nodes[1]:
            counts["passives_dropped"] += 1
        else:
            kept.append(line)

    # junction area and perimeter on each node, over every device
    junction = defaultdict(lambda: [0.0, 0.0])
    for record in mos:
        key = (record["model"], record["b"])
        junction[key + (record["d"],)][0] += record["ad"]
        junction[key + (record["d"],)][1] += record["pd"]
        junction[key + (record["s"],)][0] += record["as"]
        junction[key + (record["s"],)][1] += record["ps"]

    # parallel fingers, shorted dummies dropped
    groups = {}
    for record in mos:
        if record["d"] == record["g"] == record["s"] == record["b"]:
            counts["dummies"] += 1
            continue
        ends = tuple(sorted((record["d"], record["s"])))
        key = (record["model"], ends, record["g"], record["b"], record["l"],
               record["w"] / record["ng"], tuple(sorted(record["extra"].items())))
        group = groups.setdefault(key, {"w": 0.0, "ng": 0, "names": []})
        group["w"] += record["w"]
        group["ng"] += record["ng"]
        group["names"].append(record["name"])

    # each node's width for sharing its junction again
    width_on = defaultdict(float)
    for (model, ends, gate, bulk, *_), group in groups.items():
        for node in ends:
            width_on[(model, bulk, node)] += group["w"]

    merged = []
    for index, (key, group) in enumerate(sorted(groups.items(), key=lambda item: item[1]["names"][0])):
        model, (drain, source), gate, bulk, length, _, extra = key
        share = {}
        for node in (drain, source):
            area, perimeter = junction[(model, bulk, node)]
            fraction = group["w"] / width_on[(model, bulk, node)]
            share[node] = (area * fraction, perimeter * fraction)
        words = [f"XM{index}", drain, gate, source, bulk, model,
                 f"w={spice(group['w'])}", f"l={spice(length)}", f"ng={group['ng']}",
                 f"ad={spice(share[drain][0])}", f"as={spice(share[source][0])}",
                 f"pd={spice(share[drain][1])}", f"ps={spice(share[source][1])}"]
        words += [f"{k}={v}" for k, v in extra]
        merged.append(" ".join(words))
    counts["mos_out"] = len(merged)

    note = [f"* merged by scripts/merge_extracted.py: {counts['mos_in']} MOS stripes "
            f"into {counts['mos_out']} devices, {counts['dummies']} shorted dummies "
            f"and {counts['passives_dropped']} shorted passives dropped"]
    return "\n".join(head + note + merged + kept + tail) + "\n", counts


# ----------------------------------------------------------------------------
# Device count against the schematic
# ----------------------------------------------------------------------------

def mos_summary(text):
    # shorted dummies are not in the schematic
    totals = defaultdict(float)
    count = 0
    for line in logical_lines(text):
        device = split_device(line) if line[:1] in "Xx" else None
        if device and device[2] in MOS_MODELS:
            drain, gate, source = device[1][:3]
            if drain == gate == source:
                continue
            count += 1
            totals[(device[2], value(device[3]["l"]))] += value(device[3]["w"])
    return count, totals


def compare(merged_text, schematic_text):
    merged_count, merged_widths = mos_summary(merged_text)
    schematic_count, schematic_widths = mos_summary(read_subckt_text(schematic_text))
    if merged_count != schematic_count:
        raise NetlistError(f"{merged_count} merged MOS against {schematic_count} in the schematic")
    for key in set(merged_widths) | set(schematic_widths):
        drawn, wanted = merged_widths.get(key, 0.0), schematic_widths.get(key, 0.0)
        if abs(drawn - wanted) > 0.01 * wanted:
            raise NetlistError(f"{key[0]} l={spice(key[1])}: width {spice(drawn)} against {spice(wanted)}")


def read_subckt_text(text):
    head, body, tail = read_subckt(text)
    return "\n".join(body)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--schematic", help="fail unless the MOS count and widths equal this cell's")
    args = parser.parse_args(argv)

    source = Path(args.source)
    try:
        if not source.is_file():
            raise NetlistError(f"{source}: no such file")
        text, counts = merge(source.read_text())
        if args.schematic:
            schematic = Path(args.schematic)
            if not schematic.is_file():
                raise NetlistError(f"{schematic}: no such file")
            compare(text, schematic.read_text())
    except NetlistError as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        return 1
    Path(args.target).write_text(text)
    print(f"{source.name}: {counts['mos_in']} MOS stripes, {counts['mos_out']} devices, "
          f"{counts['dummies']} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
