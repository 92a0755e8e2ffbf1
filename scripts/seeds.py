# ----------------------------------------------------------------------------
# seeds.py: settled seeds of the seeded benches
# ----------------------------------------------------------------------------

import argparse
import datetime
import hashlib
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record  # noqa: E402

ROOT = record.ROOT
LIMITS = ROOT / "signoff" / "bawosc.limits.toml"
OUTPUT = ROOT / "benches" / "seeds.spice"
BENCH = "settled"
TYPICAL = "typ"

SETTLED_LINE = re.compile(rf"^{BENCH} (\w+)(?: vdd=([0-9.]+))?: (.*)$")

# files that set the settled amplitude; the table is stale when one changes
INPUTS = [
    "cells/bawosc_core.spice", "cells/bawosc_bias.spice", "cells/bawosc_det.spice",
    "cells/bawosc_buf.spice", "cells/bawosc_top.spice", "layout/bawosc_layout.py",
    "scripts/merge_extracted.py", "benches/settled.sp", "benches/bvd.spice",
    "benches/iref.spice", "benches/harness.spice", "benches/records/records.toml",
    "signoff/bawosc.limits.toml",
]
INPUT_LINE = re.compile(r"^\* input (\S+) sha256 ([0-9a-f]{16})$")


class SeedError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corners and expressions
# ----------------------------------------------------------------------------

def corner_supplies(limits_text):
    """Supply of each corner of the limits file, by corner name."""
    corners = tomllib.loads(limits_text).get("corner", [])
    supplies = {corner["name"]: float(corner["vdd"]) for corner in corners}
    if not supplies:
        raise SeedError("the limits file lists no corners")
    if len(set(supplies.values())) != len(supplies):
        raise SeedError("two corners share a supply, so the seed cannot be chosen by supply")
    return supplies


def seed_expression(seeds):
    """ngspice expression choosing the seed by the run's supply.

    seeds maps each supply to its seed.
    """
    if not seeds:
        raise SeedError("no seeds")
    order = sorted(seeds)
    expression = f"{seeds[order[-1]]:.5g}"
    for lower, upper in reversed(list(zip(order, order[1:]))):
        expression = f"vdd < {(lower + upper) / 2:.4g} ? {seeds[lower]:.5g} : ({expression})"
    return "{" + expression + "}"


# ----------------------------------------------------------------------------
# Inputs of the table
# ----------------------------------------------------------------------------

def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()[:16]


def stale_inputs(table_text, root=ROOT):
    """Inputs whose digest differs from the one the table was made from."""
    recorded = {}
    for line in table_text.splitlines():
        match = INPUT_LINE.match(line.strip())
        if match:
            recorded[match.group(1)] = match.group(2)
    if not recorded:
        raise SeedError("the table lists no inputs")
    stale = sorted(set(INPUTS) - set(recorded))
    for name, value in recorded.items():
        path = root / name
        if not path.is_file() or digest(path) != value:
            stale.append(name)
    return stale


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def parse_settled(text):
    """Seed and settled amplitude by (corner, supply), supply None at the corner's own."""
    found = {}
    for line in text.splitlines():
        match = SETTLED_LINE.match(line.strip())
        if not match:
            continue
        try:
            values = record.read_items(match.group(3), line)
        except record.RecordError as error:
            raise SeedError(str(error)) from None
        supply = float(match.group(2)) if match.group(2) else None
        if "seed_v" not in values or "settled_amplitude_mv" not in values:
            raise SeedError(f"{BENCH} at {match.group(1)} printed no seed: {line}")
        if not 0 < values["seed_v"] < 100:
            raise SeedError(f"{BENCH} at {match.group(1)} gave an implausible seed of {values['seed_v']} V")
        found[(match.group(1), supply)] = (values["seed_v"], values["settled_amplitude_mv"])
    return found


def tables(found, supplies):
    """The corner table and the typical-process table, each by supply."""
    by_corner, typical = {}, {}
    for corner, vdd in supplies.items():
        if (corner, None) not in found:
            raise SeedError(f"no seed at {corner}")
        by_corner[vdd] = (corner, *found[(corner, None)])
        if corner == TYPICAL:
            typical[vdd] = (corner, *found[(corner, None)])
        elif (TYPICAL, vdd) in found:
            typical[vdd] = (f"{TYPICAL} at {vdd:g} V", *found[(TYPICAL, vdd)])
        else:
            raise SeedError(f"no seed at {TYPICAL} with vdd = {vdd:g}")
    return by_corner, typical


def write_seeds(by_corner, typical, commit, commands):
    rule = "* " + "-" * 76
    lines = [rule, "* seeds.spice: settled seeds of the seeded benches", rule, "",
             "* Generated by make seeds (scripts/seeds.py), not edited by hand, from",
             *[f"*   {command}" for command in commands],
             f"* at commit {commit} on {datetime.date.today().isoformat()}, extracted core and bias,",
             "* from these inputs (tests/test_seeds.py fails when one changes):",
             *[f"* input {name} sha256 {digest(ROOT / name)}" for name in INPUTS], ""]
    for name, table, about in (
            ("settled_seed", by_corner, "each corner at its own supply (duty)"),
            ("pushing_seed", typical, "typical process at each supply (pushing)")):
        lines += [f"* {about}",
                  "* run                vdd (V)   settled amplitude (mV)   seed on Cm (V)"]
        for vdd in sorted(table):
            run, seed, amplitude = table[vdd]
            lines.append(f"* {run:<18} {vdd:<9.3g} {amplitude:<24.5g} {seed:.5g}")
        expression = seed_expression({vdd: entry[1] for vdd, entry in table.items()})
        lines += [f".param {name} = {expression}", ""]
    OUTPUT.write_text("\n".join(lines))


def main():
    argparse.ArgumentParser().parse_args()
    supplies = corner_supplies(LIMITS.read_text())
    others = sorted(vdd for corner, vdd in supplies.items() if corner != TYPICAL)
    commands = [
        ["signoff", "sim", record.CONFIG, BENCH, "--corner", ",".join(sorted(supplies)),
         "-j", str(len(supplies)), "--out", "build/signoff/seeds_corners"],
        ["signoff", "sim", record.CONFIG, BENCH, "--corner", TYPICAL,
         "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in others),
         "-j", str(len(others)), "--out", "build/signoff/seeds_supplies"],
    ]
    processes = [subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
                 for command in commands]
    outputs = [process.communicate()[0] for process in processes]
    for output in outputs:
        print(output, end="")
    for command, process in zip(commands, processes):
        if process.returncode != 0:
            print(f"seeds: '{' '.join(command)}' exited with {process.returncode}", file=sys.stderr)
            return 1
    try:
        by_corner, typical = tables(parse_settled("\n".join(outputs)), supplies)
    except SeedError as error:
        print(f"seeds: {error}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    write_seeds(by_corner, typical, commit, [" ".join(command) for command in commands])
    print(OUTPUT.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
