#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py: shortest benches at the crossings of the ranges
# ----------------------------------------------------------------------------

import argparse
import datetime
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import seeds  # noqa: E402
from record import CIRCUIT  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "doc" / "runs" / "crossings.txt"
CONFIG = "benches/crossings/crossings.toml"

# (name, corner, process, VDD, temperature, passives)
CROSSINGS = [
    ("slow_cold",     "slow",         "ss", 1.08, -20, "wcs"),
    ("fast_hot_low",  "fast_hot_low", "ff", 1.08,  85, "bcs"),
    ("typ_cold",      "typ_cold",     "tt", 1.20, -20, "typ"),
    ("typ_hot",       "typ_hot",      "tt", 1.20,  85, "typ"),
    ("slow_bcs",      "slow_bcs",     "ss", 1.08, -20, "bcs"),
    ("fast_wcs",      "fast_wcs",     "ff", 1.32,  85, "wcs"),
]

# benches that start from a settled seed, found first at the same crossing
SEEDED = {"duty": "settled_seed"}
SETTLED = seeds.BENCH

# (block, bench)
BENCHES = [
    ("core and bias", "core_gm"),
    ("core and bias", "det_sinks"),
    ("detector",      "det_trip"),
    ("buffer",        "buffer_loop"),
    ("buffer",        "buffer_start"),
    ("buffer",        "duty"),
]

FIGURE_LINE = re.compile(r"^(\w+) (\w+)(?: [\w=.,-]+)?: (\w+=.*)$")
ROW_LINE = re.compile(r"^row ([\w.+-]+), ([\w ]+): (.*)$")


class CrossingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Output of one signoff sim
# ----------------------------------------------------------------------------

def read_value(text):
    # A figure printed more than once comes as its range, "low..high".
    low, sep, high = text.partition("..")
    if sep:
        return (float(low), float(high))
    return float(text)


def read_output(text, bench, returncode):
    """Figures, row verdicts and failures from one run's output."""
    figures, rows, failures = {}, {}, []
    for line in text.splitlines():
        line = line.strip()
        figure = FIGURE_LINE.match(line)
        if figure and figure.group(1) == bench:
            for item in figure.group(3).split(", "):
                name, sep, value = item.partition("=")
                try:
                    figures[name.strip()] = read_value(value)
                except ValueError:
                    failures.append(f"unreadable figure '{item}'")
            continue
        row = ROW_LINE.match(line)
        if row:
            name, status, detail = row.groups()
            rows[name] = status
            if status.startswith(("missed", "not measured")):
                failures.append(f"row {name}, {status}: {detail}")
    if returncode != 0:
        failures.append(f"signoff sim exited with {returncode}")
    if not figures:
        failures.append(f"{bench} printed no figures")
    if not rows:
        failures.append(f"{bench} judged no row")
    return figures, rows, failures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def command_for(crossing, bench, index, at=None):
    name, corner = crossing[:2]
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", f"build/signoff/crossings/{index:02d}_{name}_{bench}"]
    if at:
        command += ["--at", at]
    return command


def settled_seed(crossing, index, run=None):
    """The seed of no envelope drift at the crossing (V), and the commands that found it."""
    name, corner = crossing[:2]
    if run is None:
        def run(cases, seeds_by_case, step):
            return seeds.simulate(cases, seeds_by_case, step, config=CONFIG,
                                  out=f"build/signoff/crossings/{index:02d}_{name}_{SETTLED}")
    try:
        result, commands = seeds.search([(corner, None)], run)
    except seeds.SeedError as error:
        raise CrossingError(str(error)) from None
    return result[(corner, None)][0], commands


def run_one(job):
    index, crossing, block, bench = job
    started = time.time()
    commands, output, at = [], "", None
    if bench in SEEDED:
        try:
            seed, found_by = settled_seed(crossing, index)
            commands += [command.split() for command in found_by]
            at = f"{SEEDED[bench]}={seed:.5g}"
        except CrossingError as error:
            return {"crossing": crossing, "block": block, "bench": bench, "commands": commands,
                    "output": output, "figures": {}, "rows": {},
                    "failures": [f"no seed: {error}"], "minutes": (time.time() - started) / 60}
    command = command_for(crossing, bench, index, at)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    commands.append(command)
    output += result.stdout + result.stderr
    figures, rows, failures = read_output(result.stdout + result.stderr, bench, result.returncode)
    return {"crossing": crossing, "block": block, "bench": bench, "commands": commands,
            "output": output, "figures": figures, "rows": rows, "failures": failures,
            "minutes": (time.time() - started) / 60}


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def write_record(results, wall_minutes, jobs):
    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "cells", "benches", "signoff")
    lines = [
        "crossings: shortest bench of each block at the crossings of the ranges",
        "",
        f"date      {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
        f"circuit   {CIRCUIT} at commit {commit}{' with uncommitted changes' if dirty else ''}",
        "command   make crossings (scripts/crossings.py), one signoff sim a bench and crossing,",
        "          the duty bench after a settled run that gives its seed",
        f"run time  {wall_minutes:.1f} min wall, {jobs} runs at a time",
        "",
        "Crossings run:",
        "",
        "| Crossing     | Process | VDD (V) | Temp (C) | Resistors and capacitors |",
        "|--------------|---------|---------|----------|--------------------------|",
    ]
    for name, _, process, vdd, temp, passives in CROSSINGS:
        lines.append(f"| {name:12s} | {process:7s} | {vdd:7.2f} | {temp:8d} | {passives:24s} |")

    failed = [result for result in results if result["failures"]]
    lines += ["", "Failures:", ""]
    if not failed:
        lines.append("  none")
    for result in failed:
        for failure in result["failures"]:
            lines.append(f"  {result['crossing'][0]} {result['bench']}: {failure}")

    lines += ["", "Runs, with every line that signoff sim printed:"]
    for result in results:
        lines += ["", f"{result['crossing'][0]} / {result['block']} / {result['bench']} "
                      f"({result['minutes']:.1f} min wall)",
                  *["  " + " ".join(command) for command in result["commands"]]]
        lines += ["  " + line for line in result["output"].splitlines() if line.strip()]
    RECORD.write_text("\n".join(lines) + "\n")
    return bool(failed)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    jobs = []
    for crossing in CROSSINGS:
        for block, bench in BENCHES:
            jobs.append((len(jobs), crossing, block, bench))

    started = time.time()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run_one, jobs))
    failed = write_record(results, (time.time() - started) / 60, args.jobs)
    print(RECORD.read_text())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
