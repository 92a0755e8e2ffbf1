#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# current_split.py: supply current of each block, settled, as a record
# ----------------------------------------------------------------------------

import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings  # noqa: E402
from record import CIRCUIT, ROOT  # noqa: E402

RECORD = ROOT / "doc" / "runs" / "current_split.txt"
CONFIG = "benches/records/records.toml"
CORNERS = ("typ", "slow", "fast")
FIGURES = ("current_ma", "amplitude_mv", "amplitude_change_pct", "reference_ua", "bias_ua",
           "core_ua", "detector_ua", "buffer_bias_ua", "stage1_ua", "stage2_ua", "output_ua",
           "buffer_ua")
FIGURE = re.compile(r"^supply_split (\w+): (.*)$")


def command(corner):
    return ["signoff", "sim", CONFIG, "supply_split", "--corner", corner, "--samples", "0",
            "--out", f"build/signoff/current_split_{corner}"]


def run(corner):
    result = subprocess.run(command(corner), cwd=ROOT, capture_output=True, text=True)
    return corner, result.returncode, result.stdout + result.stderr


def figures(output):
    """The figures of the one line that signoff sim prints for the run."""
    for line in output.splitlines():
        found = FIGURE.match(line.strip())
        if found:
            return dict(item.split("=", 1) for item in found.group(2).split(", ") if "=" in item)
    return {}


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def judge(runs):
    """Table lines and failures of the runs; a run that failed or lacks a figure fails."""
    lines = [f"  {'figure':24}" + "".join(f"{corner:>12}" for corner, _, _ in runs)]
    failures, table = [], {}
    for corner, code, output in runs:
        found = figures(output)
        table[corner] = found
        missing = [name for name in FIGURES if name not in found]
        if code != 0 or missing:
            failures.append(f"{corner}: exit {code}, missing {', '.join(missing) or 'none'}")
    for name in FIGURES:
        lines.append(f"  {name:24}" + "".join(f"{table[c].get(name, '-'):>12}" for c, _, _ in runs))
    return lines, failures


def main():
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        runs = list(pool.map(run, CORNERS))
    commit = crossings.git("rev-parse", "--short", "HEAD")
    dirty = crossings.git("status", "--porcelain", "cells", "benches", "signoff", "scripts")
    lines = ["=" * 78,
             f"date      {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
             f"circuit   {CIRCUIT} at commit {commit}{', uncommitted changes' if dirty else ''}",
             "commands:"]
    lines += ["  " + " ".join(command(corner)) for corner in CORNERS]
    table, failures = judge(runs)
    lines += [""] + table + [""]
    lines.append("verdict   " + ("FAILED: " + "; ".join(failures) if failures else "all corners read"))
    with RECORD.open("a") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
