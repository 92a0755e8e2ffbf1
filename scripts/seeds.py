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

SETTLED_LINE = re.compile(rf"^{BENCH} (\w+)((?: \w+=[-+0-9.eE]+)*): (.*)$")

# trial seeds on Cm (V) either side of every corner's settled seed, and the
# largest drift (%) across the duty bench's read windows that the table takes
TRIALS = (9.0, 15.0)
DRIFT_LIMIT_PCT = 0.1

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
    """Drift (%) and amplitude (mV) by (corner, supply, seed); supply None at the corner's own."""
    found = {}
    for line in text.splitlines():
        match = SETTLED_LINE.match(line.strip())
        if not match:
            continue
        try:
            at = record.read_items(match.group(2).strip().replace(" ", ", "), line) if match.group(2) else {}
            values = record.read_items(match.group(3), line)
        except record.RecordError as error:
            raise SeedError(str(error)) from None
        if "seed_try" not in at:
            raise SeedError(f"{BENCH} at {match.group(1)} names no seed: {line}")
        if "drift_pct" not in values or "amplitude_mv" not in values:
            raise SeedError(f"{BENCH} at {match.group(1)} printed no drift: {line}")
        if not 0 < values["amplitude_mv"] < 2000:
            raise SeedError(f"{BENCH} at {match.group(1)} gave an implausible amplitude: {line}")
        found[(match.group(1), at.get("vdd"), at["seed_try"])] = (values["drift_pct"], values["amplitude_mv"])
    return found


def zero_drift(points):
    """Seed of no drift: the secant through the two points of least drift, kept
    inside the closest pair of points on either side of zero.

    points maps seed to drift (%); the drift falls as the seed rises.
    """
    below = [(seed, drift) for seed, drift in points.items() if drift > 0]
    above = [(seed, drift) for seed, drift in points.items() if drift <= 0]
    if not below or not above:
        raise SeedError(f"the trial seeds do not bracket the settled one: {sorted(points.items())}")
    low = max(below)
    high = min(above)
    if not low[0] < high[0]:
        raise SeedError(f"the drift does not fall as the seed rises: {sorted(points.items())}")
    first, second = sorted(points.items(), key=lambda point: abs(point[1]))[:2]
    if first[1] != second[1]:
        seed = first[0] - first[1] * (second[0] - first[0]) / (second[1] - first[1])
        if low[0] < seed < high[0]:
            return seed
    return low[0] + (high[0] - low[0]) * low[1] / (low[1] - high[1])


def tables(found, supplies):
    """The corner table and the typical-process table, each by supply.

    found maps (corner, supply) to (seed, amplitude, drift).
    """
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
             "* Generated by make seeds (scripts/seeds.py), not edited by hand. Each seed",
             "* is the one whose envelope does not drift across the duty bench's read",
             f"* windows, found from runs at {TRIALS[0]:g} and {TRIALS[1]:g} V and two interpolation steps, with",
             *[f"*   {command}" for command in commands],
             f"* at commit {commit} on {datetime.date.today().isoformat()}, extracted core and bias,",
             "* from these inputs (tests/test_seeds.py fails when one changes):",
             *[f"* input {name} sha256 {digest(ROOT / name)}" for name in INPUTS], ""]
    for name, table, about in (
            ("settled_seed", by_corner, "each corner at its own supply (duty)"),
            ("pushing_seed", typical, "typical process at each supply (pushing)")):
        lines += [f"* {about}",
                  "* run                vdd (V)   amplitude (mV)   drift (%)   seed on Cm (V)"]
        for vdd in sorted(table):
            run, seed, amplitude, drift = table[vdd]
            lines.append(f"* {run:<18} {vdd:<9.3g} {amplitude:<16.5g} {drift:<11.3f} {seed:.5g}")
        expression = seed_expression({vdd: entry[1] for vdd, entry in table.items()})
        lines += [f".param {name} = {expression}", ""]
    OUTPUT.write_text("\n".join(lines))


def run_at(found, case, seed):
    """Drift and amplitude of the run of case at seed, as printed to a few digits."""
    matches = [value for (corner, vdd, printed), value in found.items()
               if (corner, vdd) == case and abs(printed - seed) <= 1e-4 * seed]
    if len(matches) != 1:
        raise SeedError(f"{len(matches)} runs at {case} with a seed of {seed:.6g} V, not one")
    return matches[0]


def simulate(cases, seeds_by_case, tag, config=record.CONFIG, out="build/signoff/seeds"):
    """Run the settled bench for every case at its seeds, side by side; the printed lines and commands."""
    commands = []
    for corner, vdd in cases:
        label = corner if vdd is None else f"{corner}_{vdd:g}"
        command = ["signoff", "sim", config, BENCH, "--corner", corner, "--samples", "0"]
        if vdd is not None:
            command += ["--at", f"vdd={vdd:g}"]
        trials = seeds_by_case[(corner, vdd)]
        command += ["--at", "seed_try=" + ",".join(f"{seed:.6g}" for seed in trials),
                    "-j", str(len(trials)), "--out", f"{out}_{tag}_{label}"]
        commands.append(command)
    processes = [subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
                 for command in commands]
    outputs = [process.communicate()[0] for process in processes]
    for command, process, output in zip(commands, processes, outputs):
        print(output, end="")
        if process.returncode != 0:
            raise SeedError(f"'{' '.join(command)}' exited with {process.returncode}")
    return "\n".join(outputs), [" ".join(command) for command in commands]


def search(cases, run=simulate):
    """Seed, amplitude and drift of no drift for every case, and the commands run.

    run(cases, seeds_by_case, step) simulates every case at its seeds and
    returns what the runs printed and their commands. Two trials are followed
    by two interpolation steps, and the last must drift by at most
    DRIFT_LIMIT_PCT.
    """
    points, commands, latest = {case: {} for case in cases}, [], {}
    trials = {case: list(TRIALS) for case in cases}
    for step in ("trial", "first", "second"):
        output, ran = run(cases, trials, step)
        commands += ran
        found = parse_settled(output)
        for case, seeds_run in trials.items():
            for seed in seeds_run:
                drift, amplitude = run_at(found, case, seed)
                points[case][seed] = drift
                latest[case] = (seed, amplitude, drift)
        trials = {case: [round(zero_drift(points[case]), 4)] for case in cases}
    for case, (seed, _, drift) in latest.items():
        if abs(drift) > DRIFT_LIMIT_PCT:
            raise SeedError(f"{case} still drifts by {drift:.3f} % at a seed of {seed:.6g} V")
    return latest, commands


def main():
    argparse.ArgumentParser().parse_args()
    supplies = corner_supplies(LIMITS.read_text())
    cases = [(corner, None) for corner in sorted(supplies)]
    cases += [(TYPICAL, vdd) for corner, vdd in sorted(supplies.items()) if corner != TYPICAL]
    try:
        result, commands = search(cases)
        by_corner, typical = tables(result, supplies)
    except SeedError as error:
        print(f"seeds: {error}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    write_seeds(by_corner, typical, commit, commands)
    print(OUTPUT.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
