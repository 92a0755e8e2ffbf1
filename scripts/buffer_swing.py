#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# buffer_swing.py: clock buffer swing at slow, one record a change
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
import crossings  # noqa: E402
from record import CIRCUIT, ROOT  # noqa: E402

RECORD = ROOT / "doc" / "runs" / "buffer_swing.txt"
CONFIG = "signoff/bawosc.toml"
OUT = "build/signoff/buffer_swing"
CORES = 3
SAMPLES = 20
CROSSING = "slow_bcs"

SAMPLE_LINE = re.compile(r"^duty (\w+)((?: [\w=.,-]+)*): (\w+=.*)$")

# limits of the rows that the record reads, as signoff/bawosc.toml and the
# limits file give them
SWING_MIN = 80
DUTY_RANGE = (45, 55)
SUPPLY_MAX = 0.75
START_MAX = 100
MARGIN_MIN = 45


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def sim(name, bench, corner, *options):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, *options,
               "--out", f"{OUT}/{name}"]
    started = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return {"name": name, "bench": bench, "commands": [command],
            "output": result.stdout + result.stderr, "returncode": result.returncode,
            "minutes": (time.time() - started) / 60}


def mismatch():
    run = sim("mismatch", "duty", "slow", "--samples", str(SAMPLES), "-j", str(CORES))
    samples, failures = {}, []
    for line in run["output"].splitlines():
        match = SAMPLE_LINE.match(line.strip())
        if not match or "sample" not in match.group(2):
            continue
        values = {}
        for item in match.group(3).split(", "):
            name, _, value = item.partition("=")
            try:
                values[name.strip()] = crossings.read_value(value)
            except ValueError:
                failures.append(f"unreadable figure '{item}'")
        samples[match.group(2).strip()] = values
    _, rows, more = crossings.read_output(run["output"], "duty", run["returncode"])
    run.update(samples=samples, rows=rows, failures=failures + more)
    if len(samples) != SAMPLES:
        run["failures"].append(f"{len(samples)} samples printed figures, not {SAMPLES}")
    for label, values in samples.items():
        for name in ("swing_pct", "duty_pct"):
            if name not in values:
                run["failures"].append(f"{label} printed no {name}")
    return run


def crossing():
    for index, entry in enumerate(crossings.CROSSINGS):
        if entry[0] == CROSSING:
            position = index * len(crossings.BENCHES) + crossings.BENCHES.index(("buffer", "duty"))
            run = crossings.run_one((position, entry, "buffer", "duty"))
            run.update(name=CROSSING, bench="duty")
            return run
    raise SystemExit(f"no crossing {CROSSING} in scripts/crossings.py")


def single(name, bench, corner):
    run = sim(name, bench, corner, "-j", "1")
    run["figures"], run["rows"], run["failures"] = crossings.read_output(
        run["output"], bench, run["returncode"])
    return run


def buffer_benches():
    return [single("buffer_start", "buffer_start", "slow"),
            single("buffer_loop", "buffer_loop", "slow")]


# ----------------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------------

def figure(run, name):
    value = run.get("figures", {}).get(name)
    if isinstance(value, tuple):
        return None
    return value


def judge(runs):
    """Result lines and misses; a figure that is missing is a miss."""
    lines, misses = [], []
    samples = runs["mismatch"]["samples"]

    swings = [values["swing_pct"] for values in samples.values() if "swing_pct" in values]
    duties = [values["duty_pct"] for values in samples.values() if "duty_pct" in values]
    if swings:
        lowest = min(samples, key=lambda label: samples[label].get("swing_pct", float("inf")))
        below = sum(swing < SWING_MIN for swing in swings)
        lines.append(f"{'swing, ' + str(len(swings)) + ' samples at slow':30s} {min(swings):.2f} to {max(swings):.2f} % "
                     f"(lowest in {lowest}, {below} below {SWING_MIN} %) [mismatch]")
        if below:
            misses.append(f"{below} slow samples swing below {SWING_MIN} %")
    if duties:
        outside = sum(not DUTY_RANGE[0] <= duty <= DUTY_RANGE[1] for duty in duties)
        lines.append(f"{'duty, ' + str(len(duties)) + ' samples at slow':30s} {min(duties):.2f} to {max(duties):.2f} % [mismatch]")
        if outside:
            misses.append(f"{outside} slow samples have duty outside {DUTY_RANGE[0]} to {DUTY_RANGE[1]} %")

    checks = [
        ("swing at slow_bcs", runs[CROSSING], "swing_pct", "%", lambda value: value >= SWING_MIN),
        ("duty at slow_bcs", runs[CROSSING], "duty_pct", "%",
         lambda value: DUTY_RANGE[0] <= value <= DUTY_RANGE[1]),
        ("supply current at typ", runs["supply"], "current_ma", "mA", lambda value: value <= SUPPLY_MAX),
        ("buffer_start at slow", runs["buffer_start"], "settle_ns", "ns", lambda value: value <= START_MAX),
        ("loop phase margin at slow", runs["buffer_loop"], "phase_margin_deg", "deg",
         lambda value: value >= MARGIN_MIN),
    ]
    for title, run, name, unit, holds in checks:
        value = figure(run, name)
        if value is None:
            lines.append(f"{title:30s} not printed")
            misses.append(f"{title} not printed")
            continue
        lines.append(f"{title:30s} {value:.4g} {unit} [{run['name']}]")
        if not holds(value):
            misses.append(f"{title} {value:.4g} {unit}")

    for run in runs.values():
        misses += [f"{run['name']}: {failure}" for failure in run["failures"]]
    return lines, misses


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def append_record(change, runs, wall_minutes):
    commit = crossings.git("rev-parse", "--short", "HEAD")
    dirty = crossings.git("status", "--porcelain", "cells", "benches", "signoff", "scripts")
    lines, misses = judge(runs)
    text = [
        "=" * 78,
        f"date      {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC",
        f"circuit   {CIRCUIT} at commit {commit}{', uncommitted changes' if dirty else ''}",
        f"change    {change}",
        f"run time  {wall_minutes:.1f} min wall, at most {CORES} ngspice runs at a time",
        "",
        "commands:",
    ]
    for run in runs.values():
        text += ["  " + " ".join(command) for command in run["commands"]]
    text += ["", "figures (run in brackets, its command above):", *["  " + line for line in lines], ""]
    text.append("verdict   " + ("met" if not misses else "MISSED: " + "; ".join(misses)))
    text += ["", "slow samples as printed:"]
    for label, values in runs["mismatch"]["samples"].items():
        text.append(f"  {label}: swing_pct={values.get('swing_pct')}, duty_pct={values.get('duty_pct')}, "
                    f"amplitude_change_pct={values.get('amplitude_change_pct')}")
    text += ["", "rows as printed:"]
    for run in runs.values():
        text += ["  " + line.strip() for line in run["output"].splitlines()
                 if line.strip().startswith(("row ", "settled ", "supply ", "buffer_", "SIGNOFF"))
                 or line.strip().startswith(f"duty {CROSSING}")]
    with RECORD.open("a") as record:
        record.write("\n".join(text) + "\n\n")
    return "\n".join(text), bool(misses)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("change", help="the circuit change in one or two sentences")
    args = parser.parse_args(argv)

    started = time.time()
    runs = {"mismatch": mismatch()}

    # slow_bcs chain, supply and buffer benches, one ngspice each
    with ThreadPoolExecutor(max_workers=CORES) as pool:
        chain = pool.submit(crossing)
        supply = pool.submit(single, "supply", "supply", "typ")
        buffer = pool.submit(buffer_benches)
        runs[CROSSING] = chain.result()
        runs["supply"] = supply.result()
        runs["buffer_start"], runs["buffer_loop"] = buffer.result()

    text, missed = append_record(args.change, runs, (time.time() - started) / 60)
    print(text)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
