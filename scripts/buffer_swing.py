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

RANGE_ITEM = re.compile(r"(\w+)=([-+0-9.e]+)\.\.([-+0-9.e]+)")

# No row judges the swing of the mismatch samples, so the record holds them
# to the buffer_swing row's own minimum. Every other verdict is the one that
# signoff sim printed.
SWING_MIN = 80


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def sim(name, bench, corner, *options, config=CONFIG):
    command = ["signoff", "sim", config, bench, "--corner", corner, *options,
               "--out", f"{OUT}/{name}"]
    started = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / OUT / f"{name}.log").write_text(result.stdout + result.stderr)
    return {"name": name, "bench": bench, "commands": [command],
            "output": result.stdout + result.stderr, "returncode": result.returncode,
            "minutes": (time.time() - started) / 60}


def sample_ranges(run, label, samples):
    """Ranges over the samples, from the one figure line that signoff sim prints for them."""
    ranges, lines = {}, []
    for line in run["output"].splitlines():
        if not line.strip().startswith(label) or ".." not in line:
            continue
        lines.append(line.strip())
        for name, low, high in RANGE_ITEM.findall(line):
            ranges[name] = (float(low), float(high))
    # the nominal sample's figures and the rows, without the range line
    nominal = "\n".join(line for line in run["output"].splitlines() if line.strip() not in lines)
    _, rows, failures = crossings.read_output(nominal, "duty", run["returncode"])
    run.update(ranges=ranges, range_lines=lines, rows=rows, failures=failures)
    for name in ("swing_pct", "duty_pct"):
        if name not in ranges:
            run["failures"].append(f"no range of {name} over the samples")
    counted = re.search(r"(\d+) values from", run["output"])
    if not counted or int(counted.group(1)) != samples:
        run["failures"].append(f"the mismatch rows did not judge {samples} samples")
    return run


def mismatch():
    run = sim("mismatch", "duty", "slow", "--samples", str(SAMPLES), "-j", str(CORES))
    return sample_ranges(run, "duty slow", SAMPLES)


def crossing_samples(chain):
    """The slow_bcs crossing with mismatch, at the settled seed that its chain found."""
    seeds = [item for command in chain["commands"] for item in command if item.startswith("settled_seed=")]
    if not seeds:
        return {"name": f"{CROSSING}_mismatch", "bench": "duty", "commands": [], "output": "",
                "returncode": 1, "minutes": 0, "ranges": {}, "range_lines": [],
                "failures": [f"no settled seed for {CROSSING}"]}
    run = sim(f"{CROSSING}_mismatch", "duty", CROSSING, "--samples", str(SAMPLES), "--at", seeds[-1],
              "-j", str(CORES), config=crossings.CONFIG)
    return sample_ranges(run, f"duty {CROSSING}", SAMPLES)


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
    for key, place in (("mismatch", "slow"), (f"{CROSSING}_mismatch", CROSSING)):
        ranges = runs[key]["ranges"]
        for name, title in (("swing_pct", "swing"), ("duty_pct", "duty")):
            if name in ranges:
                low, high = ranges[name]
                lines.append(f"{title + ', ' + str(SAMPLES) + ' samples at ' + place:30s} {low:.2f} to {high:.2f} % [{key}]")
        if "swing_pct" in ranges and ranges["swing_pct"][0] < SWING_MIN:
            misses.append(f"{place} samples swing down to {ranges['swing_pct'][0]:.2f} %")

    shown = [
        ("swing at slow_bcs", runs[CROSSING], "swing_pct", "%"),
        ("duty at slow_bcs", runs[CROSSING], "duty_pct", "%"),
        ("supply current at typ", runs["supply"], "current_ma", "mA"),
        ("buffer_start at slow", runs["buffer_start"], "settle_ns", "ns"),
        ("loop phase margin at slow", runs["buffer_loop"], "phase_margin_deg", "deg"),
    ]
    for title, run, name, unit in shown:
        value = figure(run, name)
        if value is None:
            lines.append(f"{title:30s} not printed")
            misses.append(f"{title} not printed")
            continue
        lines.append(f"{title:30s} {value:.4g} {unit} [{run['name']}]")

    # rows missed, runs that failed and figures not read, as signoff sim printed them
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
    text += ["", "slow samples as printed:", *["  " + line for line in runs["mismatch"]["range_lines"]]]
    text += ["", f"{CROSSING} samples as printed:",
             *["  " + line for line in runs[f"{CROSSING}_mismatch"]["range_lines"]]]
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
    runs[f"{CROSSING}_mismatch"] = crossing_samples(runs[CROSSING])

    text, missed = append_record(args.change, runs, (time.time() - started) / 60)
    print(text)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
