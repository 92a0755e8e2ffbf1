#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py: wake and supply across supply and temperature
# ----------------------------------------------------------------------------

import argparse
import datetime
import hashlib
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings import read_output  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "doc" / "runs" / "datasheet.txt"
CONFIG = "benches/datasheet/datasheet.toml"
RUNS = "build/signoff/datasheet"
NETLISTS = ["build/extracted/bawosc_core.merged.spice", "build/extracted/bawosc_bias.merged.spice"]

# (corner, VDD, temperature), all at tt with typical passives
GRID = [
    ("tt_1v08_m20", 1.08, -20),
    ("tt_1v08_27",  1.08,  27),
    ("tt_1v08_85",  1.08,  85),
    ("tt_1v20_m20", 1.20, -20),
    ("tt_1v20_27",  1.20,  27),
    ("tt_1v20_85",  1.20,  85),
    ("tt_1v32_m20", 1.32, -20),
    ("tt_1v32_27",  1.32,  27),
    ("tt_1v32_85",  1.32,  85),
]
CORNERS = {corner: (vdd, temp) for corner, vdd, temp in GRID}

# figures that each bench must print
BENCHES = {
    "wake":       ["startup_us", "amplitude_mv", "frequency_ghz", "energy_nj"],
    "supply":     ["current_ma"],
    "model_wake": ["startup_us"],
}

# The transistor benches must say that only the detector and the buffer ran
# as schematics, which leaves the core and the bias on their extracted copies.
SOURCES = {
    "wake":       "extracted core and bias, detector and buffer as schematics",
    "supply":     "extracted core and bias, detector and buffer as schematics",
    "model_wake": "Verilog-A model (scripts/model_bench.py)",
}
TRANSISTOR_SOURCE = "Schematic of bawosc_det, bawosc_buf;"
SOURCE_LINE = re.compile(r"^Not a sign-off\. (.*)$")

# (heading, bench, figure, format)
COLUMNS = [
    ("Start-up (us)",   "wake",       "startup_us",    "{:.3f}"),
    ("Current (mA)",    "supply",     "current_ma",    "{:.3f}"),
    ("Amplitude (mV)",  "wake",       "amplitude_mv",  "{:.1f}"),
    ("Frequency (GHz)", "wake",       "frequency_ghz", "{:.5f}"),
    ("Energy (nJ)",     "wake",       "energy_nj",     "{:.3f}"),
    ("Model (us)",      "model_wake", "startup_us",    "{:.3f}"),
]

RUN_KEYS = ("status", "commit", "date", "command", "source", "figure", "failure", "output")

# The model bench runs its own block benches four at a time, so its corners
# go one after another, and only from a committed script, which each figure
# must be able to name.
MODEL_SCRIPT = "scripts/model_bench.py"


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def command_for(corner, bench):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
            "--out", f"{RUNS}/{corner}_{bench}"]


def judge_run(bench, text, returncode):
    """Figures, source line and failures of one signoff sim."""
    figures, _, failures = read_output(text, bench, returncode)

    # Rows are the sign-off's business here, and the model bench has none.
    failures = [failure for failure in failures if failure != f"{bench} judged no row"]
    for name in BENCHES[bench]:
        if name not in figures:
            failures.append(f"printed no {name}")
        elif isinstance(figures[name], tuple):
            failures.append(f"printed {name} more than once")
    figures = {name: figures[name] for name in BENCHES[bench]
               if isinstance(figures.get(name), float)}

    sources = [match.group(1) for match in map(SOURCE_LINE.match, text.splitlines()) if match]
    source = sources[0] if len(sources) == 1 else ""
    if bench != "model_wake" and not source.startswith(TRANSISTOR_SOURCE):
        failures.append(f"not run on the extracted core and bias: {source or 'no source line'}")
    return figures, source, failures


def run_one(job, commit, netlists):
    corner, bench = job
    command = command_for(corner, bench)
    started = datetime.datetime.now(datetime.timezone.utc)
    clock = time.time()
    if bench == "model_wake" and not committed(MODEL_SCRIPT):
        text = ""
        figures, source = {}, ""
        failures = [f"not run: {MODEL_SCRIPT} is not in commit {commit.split()[0]}"]
    else:
        try:
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            text, returncode = result.stdout + result.stderr, result.returncode
        except OSError as error:
            text, returncode = f"cannot start signoff: {error}", -1
        figures, source, failures = judge_run(bench, text, returncode)
    return {
        "corner": corner, "bench": bench,
        "status": "failed" if failures else "measured",
        "commit": f"{commit}, netlists {netlists}",
        "date": f"{started:%Y-%m-%d %H:%M} UTC, {(time.time() - clock) / 60:.1f} min wall",
        "command": " ".join(command),
        "source": f"{SOURCES[bench]} ({source})" if source else SOURCES[bench],
        "figures": figures, "failures": failures,
        "output": [line for line in text.splitlines() if line.strip()],
    }


def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def committed(name):
    result = subprocess.run(["git", "cat-file", "-e", f"HEAD:{name}"], cwd=ROOT, capture_output=True)
    return result.returncode == 0


def circuit_commit():
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "cells", "benches", "signoff", "scripts", "model")
    return commit + (" with uncommitted changes" if dirty else "")


def netlist_digests():
    digests = []
    for name in NETLISTS:
        path = ROOT / name
        digests.append(hashlib.sha256(path.read_bytes()).hexdigest()[:12] if path.exists() else "missing")
    return "sha256 " + " ".join(digests)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def model_error(transistor, model):
    """Model start-up against the transistor wake's, in percent."""
    if transistor is None or model is None:
        return None
    if transistor <= 0:
        raise DatasheetError(f"transistor start-up {transistor} is not positive")
    return 100.0 * abs(model - transistor) / transistor


def figure_of(runs, corner, bench, name):
    run = runs.get((corner, bench))
    if run is None or name not in run["figures"]:
        return None
    return run["figures"][name]


def table_cell(runs, corner, bench, name, form):
    run = runs.get((corner, bench))
    value = figure_of(runs, corner, bench, name)
    if value is None:
        return "failed"
    text = form.format(value)
    return text if run["status"] == "measured" else f"{text} (failed)"


def error_cell(runs, corner):
    transistor = figure_of(runs, corner, "wake", "startup_us")
    model = figure_of(runs, corner, "model_wake", "startup_us")
    error = model_error(transistor, model)
    if error is None:
        return "failed"
    text = f"{error:.1f}"
    failed = any(runs[(corner, bench)]["status"] != "measured" for bench in ("wake", "model_wake"))
    return f"{text} (failed)" if failed else text


def all_failures(runs):
    lines = []
    for corner, _, _ in GRID:
        for bench in BENCHES:
            run = runs.get((corner, bench))
            if run is None:
                lines.append(f"{corner} {bench}: never run")
                continue
            lines += [f"{corner} {bench}: {failure}" for failure in run["failures"]]
    return lines


def format_record(runs, header):
    headings = ["Corner", "VDD (V)", "Temp (C)"] + [column[0] for column in COLUMNS] + ["Model error (%)"]
    rows = []
    for corner, vdd, temp in GRID:
        cells = [corner, f"{vdd:.2f}", f"{temp:d}"]
        cells += [table_cell(runs, corner, bench, name, form) for _, bench, name, form in COLUMNS]
        cells.append(error_cell(runs, corner))
        rows.append(cells)
    widths = [max(len(row[index]) for row in [headings] + rows) for index in range(len(headings))]

    def line(cells):
        return "| " + " | ".join(cell.ljust(width) for cell, width in zip(cells, widths)) + " |"

    lines = ["datasheet: wake and supply at tt across supply and temperature", ""]
    lines += header
    lines += ["", "Figures at each corner (a figure marked failed came from a run that failed):", "",
              line(headings), "|" + "|".join("-" * (width + 2) for width in widths) + "|"]
    lines += [line(row) for row in rows]
    lines += ["", "The model error is 100 |model - transistor| / transistor, on the start-up.",
              "", "Failures:", ""]
    failures = all_failures(runs)
    lines += ["  " + failure for failure in failures] or ["  none"]

    lines += ["", "Runs, with every line that signoff sim printed:"]
    for corner, _, _ in GRID:
        for bench in BENCHES:
            run = runs.get((corner, bench))
            if run is None:
                continue
            lines += ["", f"run {corner} {bench}",
                      f"  status    {run['status']}",
                      f"  commit    {run['commit']}",
                      f"  date      {run['date']}",
                      f"  command   {run['command']}",
                      f"  source    {run['source']}"]
            lines += [f"  figure    {name} = {value:.6g}" for name, value in run["figures"].items()]
            lines += [f"  failure   {failure}" for failure in run["failures"]]
            lines += [f"  output    {text}" for text in run["output"]]
    return "\n".join(lines) + "\n"


def read_record(text):
    """Runs by (corner, bench) from the run blocks of a record."""
    runs, run = {}, None
    started = False
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("Runs, with every line"):
            started = True
            continue
        if not started or not raw.strip():
            continue
        if raw.startswith("run "):
            fields = raw.split()
            if len(fields) != 3 or fields[1] not in CORNERS or fields[2] not in BENCHES:
                raise DatasheetError(f"line {number}: unreadable run heading: {raw}")
            if (fields[1], fields[2]) in runs:
                raise DatasheetError(f"line {number}: {fields[1]} {fields[2]} recorded twice")
            run = {"corner": fields[1], "bench": fields[2], "figures": {}, "failures": [], "output": []}
            runs[(fields[1], fields[2])] = run
            continue
        key, _, value = raw.strip().partition(" ")
        value = value.strip()
        if run is None or not raw.startswith("  ") or key not in RUN_KEYS:
            raise DatasheetError(f"line {number}: unreadable: {raw}")
        if key == "figure":
            name, sep, number_text = value.partition(" = ")
            try:
                run["figures"][name] = float(number_text)
            except ValueError:
                raise DatasheetError(f"line {number}: unreadable figure: {value}") from None
            if not sep or name not in BENCHES[run["bench"]]:
                raise DatasheetError(f"line {number}: unknown figure: {value}")
        elif key == "failure":
            run["failures"].append(value)
        elif key == "output":
            run["output"].append(value)
        else:
            run[key] = value
    if not started:
        raise DatasheetError("no run section")
    for (corner, bench), run in runs.items():
        missing = [key for key in ("status", "commit", "date", "command", "source") if key not in run]
        if missing:
            raise DatasheetError(f"{corner} {bench}: no {', '.join(missing)}")
        if run["status"] not in ("measured", "failed"):
            raise DatasheetError(f"{corner} {bench}: unknown status {run['status']}")
        if (run["status"] == "failed") != bool(run["failures"]):
            raise DatasheetError(f"{corner} {bench}: status {run['status']} disagrees with its failures")
        if run["status"] == "measured" and set(run["figures"]) != set(BENCHES[bench]):
            raise DatasheetError(f"{corner} {bench}: measured but not every figure given")
    return runs


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--model-jobs", type=int, default=1, help="model benches at a time")
    parser.add_argument("--benches", default=",".join(BENCHES),
                        help="benches to run, with commas; the record keeps the others' earlier runs")
    args = parser.parse_args(argv)

    chosen = [bench for bench in args.benches.split(",") if bench]
    unknown = [bench for bench in chosen if bench not in BENCHES]
    if unknown or not chosen:
        parser.error(f"benches are {', '.join(BENCHES)}, not {args.benches!r}")

    # Earlier runs of the benches left out stay, and a record that cannot be
    # read is not overwritten.
    runs = {}
    if set(chosen) != set(BENCHES) and RECORD.exists():
        try:
            earlier = read_record(RECORD.read_text())
        except DatasheetError as error:
            print(f"datasheet: {RECORD.relative_to(ROOT)}: {error}", file=sys.stderr)
            return 2
        runs = {key: run for key, run in earlier.items() if key[1] not in chosen}

    # longest benches first, the model's after the transistors'
    jobs = [(corner, bench) for bench in BENCHES if bench in chosen for corner, _, _ in GRID]
    commit, netlists = circuit_commit(), netlist_digests()
    started = time.time()
    for model, workers in ((False, args.jobs), (True, args.model_jobs)):
        part = [job for job in jobs if (job[1] == "model_wake") == model]
        with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
            for run in pool.map(lambda job: run_one(job, commit, netlists), part):
                runs[(run["corner"], run["bench"])] = run

    command = f"scripts/datasheet.py -j {args.jobs} --model-jobs {args.model_jobs} --benches {','.join(chosen)}"
    header = [
        f"date      {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC (last update)",
        f"commit    {commit} (last update); each run gives its own below",
        f"command   make datasheet ({command}), one signoff sim a bench and corner,",
        f"          {len(jobs)} runs in {(time.time() - started) / 60:.1f} min wall, {args.jobs} at a time",
        f"          model benches {args.model_jobs} at a time",
        f"config    {CONFIG} (corners at tt with typical resistors, capacitors and HBTs)",
        "sources   wake and supply: extracted core and bias (merged copies), detector and",
        "          buffer as schematics; model_wake: the Verilog-A model",
    ]
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(format_record(runs, header))
    print(RECORD.read_text().split("\nRuns, with every line")[0])
    return 1 if all_failures(runs) else 0


if __name__ == "__main__":
    sys.exit(main())
