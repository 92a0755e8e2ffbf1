#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_records.py: model start-up over kT/C seeds
# ----------------------------------------------------------------------------

import argparse
import datetime
import math
import os
import queue
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "doc" / "runs" / "model_seeds.txt"
RUNS = ROOT / "build" / "records" / "model_seeds"
BVD = ROOT / "benches" / "bvd.spice"
CONFIG = "signoff/bawosc.toml"

CORNER = "typ"
VDD = 1.2
TEMP = 27.0

# kT/C seeds
SEED = 20261224
SEED_RMS = 0.3e-3
RECORD_COUNT = 1000
PERCENT = 99.9
LIMIT_US = 2.0

FIGURE_LINE = re.compile(r"^(\w+) (\w+): (.*)$")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Resonator and draws
# ----------------------------------------------------------------------------

def spice_value(text):
    """A SPICE number with an optional scale suffix, such as 82.91n or 50f."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise RecordError(f"unreadable SPICE value '{text}'")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def motional(text):
    """Cm and Lm, the defaults on the bawosc_bvd subcircuit line."""
    lines = [line for line in text.splitlines() if re.match(r"^\.subckt\s+bawosc_bvd\b", line, re.IGNORECASE)]
    if len(lines) != 1:
        raise RecordError(f"{len(lines)} .subckt bawosc_bvd lines, not one")
    params = dict(re.findall(r"\b(\w+)=(\S+)", lines[0]))
    try:
        cm, lm = spice_value(params["cm"]), spice_value(params["lm"])
    except KeyError as missing:
        raise RecordError(f"bawosc_bvd has no {missing} default") from None
    if not (cm > 0 and lm > 0):
        raise RecordError(f"Cm {cm} and Lm {lm} must be positive")
    return cm, lm


def current_rms(cm, lm, voltage_rms=SEED_RMS):
    """Lm current holding the energy of voltage_rms on Cm."""
    return voltage_rms * math.sqrt(cm / lm)


def draw_seeds(count, cm, lm, seed=SEED):
    """count rows of (Cm voltage, Lm current), independent and Gaussian.

    Each row takes two normals in turn, so a shorter run repeats the first
    seeds of a longer one.
    """
    if count < 1:
        raise RecordError(f"count {count} must be at least 1")
    normals = np.random.default_rng(seed).standard_normal((count, 2))
    return normals * np.array([SEED_RMS, current_rms(cm, lm)])


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def rank_of(count, percent):
    """1-based nearest rank, ceil(percent/100 * count)."""
    return max(1, math.ceil(round(percent / 100 * count, 9)))


def nearest_rank(values, percent):
    """Nearest-rank percentile, the ceil(percent/100 * n)-th smallest value.

    A failed seed enters as inf, ranked after every start-up.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise RecordError("no values for a percentile")
    if np.isnan(values).any():
        raise RecordError("a value for a percentile is nan")
    if not 0 < percent <= 100:
        raise RecordError(f"percentile {percent} outside (0, 100]")
    return float(np.sort(values)[rank_of(len(values), percent) - 1])


def summarize(startups, failed):
    """Figures over the seeds, with each failed seed ranked last."""
    startups = [float(value) for value in startups]
    if any(not (math.isfinite(value) and value > 0) for value in startups):
        raise RecordError("a start-up is not a positive finite time")
    if failed < 0:
        raise RecordError(f"failed count {failed} is negative")
    ranked = startups + [math.inf] * failed
    if not ranked:
        raise RecordError("no seeds to summarize")
    return {
        "seeds": len(ranked),
        "measured": len(startups),
        "failed": failed,
        "median": nearest_rank(ranked, 50),
        "percentile": nearest_rank(ranked, PERCENT),
        "rank": rank_of(len(ranked), PERCENT),
        "minimum": min(startups) if startups else None,
        "maximum": max(startups) if startups else None,
        "over": sum(value > LIMIT_US for value in startups),
    }


# ----------------------------------------------------------------------------
# Fit and wakes
# ----------------------------------------------------------------------------

def git(*args):
    return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def circuit_commit():
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "cells", "benches", "model", "scripts", "layout")
    return commit + (" with uncommitted changes in cells, benches, model, scripts or layout" if dirty else
                     ", no uncommitted changes in cells, benches, model, scripts or layout")


def fit_figures(text, returncode):
    """The figures that the fit printed, and what went wrong."""
    lines = [match for match in map(FIGURE_LINE.match, text.splitlines())
             if match and match.group(1) == "model_fit" and match.group(2) == CORNER]
    failures = []
    if returncode != 0:
        failures.append(f"signoff sim exited with {returncode}")
    if len(lines) != 1:
        failures.append(f"the fit printed {len(lines)} figure lines at {CORNER}, not one")
        return {}, failures
    figures = {}
    for item in lines[0].group(3).split(", "):
        name, sep, value = item.partition("=")
        try:
            if not sep:
                raise ValueError
            figures[name.strip()] = float(value)
        except ValueError:
            failures.append(f"unreadable fit figure '{item}'")
    return figures, failures


def run_fit():
    folder = RUNS / "fit"
    command = ["signoff", "sim", CONFIG, "model_fit", "--corner", CORNER, "--out", str(folder.relative_to(ROOT))]
    started = time.time()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        text, returncode = result.stdout + result.stderr, result.returncode
    except OSError as error:
        text, returncode = f"cannot start signoff: {error}", -1
    figures, failures = fit_figures(text, returncode)
    cards = []
    if not failures:
        # The fit bench leaves the detector out, so its ramps run here on
        # the same header and netlist.
        run = folder / "spec" / "model_fit" / CORNER
        header = [f".include {run / 'header.spice'}", f".include {run / 'cells.spice'}"]
        try:
            cards = model_bench.read_cards(run / "model_cards.spice", names=("amplifier",))
            init = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "spice"))
            cards.append(model_bench.detector_card(run, header, VDD, env=init))
        except (model_bench.BenchError, OSError) as error:
            failures.append(str(error))
    return {"command": " ".join(command), "minutes": (time.time() - started) / 60, "figures": figures,
            "cards": cards, "failures": failures,
            "output": [line for line in text.splitlines() if line.strip()]}


def run_wake(index, vseed, iseed, cards, folders):
    """One seed's wake in a free worker folder; a failure is kept, never raised."""
    folder = folders.get()
    log = folder / "wake.log"
    log.unlink(missing_ok=True)
    try:
        result = model_bench.model_wake(folder, cards, VDD, TEMP, vseed=vseed, iseed=iseed, name="wake")
        if not (math.isfinite(result["startup_us"]) and result["startup_us"] > 0):
            raise RecordError(f"start-up {result['startup_us']} us is not a positive time")
        return {"index": index, "result": result, "error": None}
    except Exception as error:
        kept = RUNS / "failed"
        kept.mkdir(exist_ok=True)
        if log.is_file():
            shutil.copy(log, kept / f"seed{index:04d}.log")
        return {"index": index, "result": None, "error": f"{type(error).__name__}: {error}"}
    finally:
        folders.put(folder)


def run_wakes(seeds, cards, jobs):
    folders = queue.Queue()
    for worker in range(jobs):
        folder = RUNS / f"worker{worker}"
        folder.mkdir(parents=True)
        folders.put(folder)
    done = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_wake, index, vseed, iseed, cards, folders)
                   for index, (vseed, iseed) in enumerate(seeds)]
        for future in futures:
            done.append(future.result())
            if len(done) % 50 == 0:
                print(f"model_records: {len(done)} of {len(seeds)} wakes done", flush=True)
    return done


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def format_record(header, fit, cm, lm, seeds, wakes, summary):
    lines = ["model_seeds: model start-up over kT/C seeds at typ", ""] + header + [""]
    lines += ["Every figure here comes from the Verilog-A model of the amplifier and the",
              "detector, fitted on the extracted core and bias at typ, running on the BVD",
              "resonator with the sequencer in Icarus. No transistor wake ran.", ""]

    # seeds
    lines += [f"seeds     {len(seeds)} draws from numpy default_rng({SEED}), each an independent",
              f"          Gaussian pair: {1e3 * SEED_RMS:.1f} mV rms on Cm, and on Lm the current of equal",
              f"          energy, {1e3 * SEED_RMS:.1f} mV * sqrt(Cm/Lm) = {1e6 * current_rms(cm, lm):.4f} uA rms "
              f"(Cm {1e15 * cm:.4g} fF, Lm {1e9 * lm:.4g} nH,",
              "          the defaults in benches/bvd.spice)"]
    if len(seeds) < RECORD_COUNT:
        lines.append(f"          a trial run, short of the {RECORD_COUNT} seeds that the record needs")
    lines.append("")

    # summary
    rows = [("Seeds drawn", str(summary["seeds"])),
            ("Seeds failed", str(summary["failed"])),
            ("Median (us)", figure(summary["median"])),
            (f"{PERCENT:g} % start-up (us)", figure(summary["percentile"])),
            ("Minimum (us)", figure(summary["minimum"])),
            ("Maximum (us)", figure(summary["maximum"])),
            (f"Seeds over {LIMIT_US:g} us", str(summary["over"]))]
    lines += ["Start-up runs from the enable edge to the later of the boost release and the",
              "last entry into the 1 dB band. Over the seeds it comes to:", "",
              "| Figure                 | Value    |",
              "|------------------------|----------|"]
    lines += [f"| {name:<22s} | {value:<8s} |" for name, value in rows]
    lines += ["",
              f"The {PERCENT:g} % start-up is the nearest-rank percentile, the "
              f"ceil({PERCENT / 100:g} n)-th smallest",
              f"of the n = {summary['seeds']} start-ups, here the {ordinal(summary['rank'])}. "
              "With 1000 seeds that is the second",
              "longest, with no interpolation. The median is taken the same way (the",
              "ceil(0.5 n)-th). A failed seed has no start-up and ranks after every measured",
              "one, so a figure that lands on one reads 'failed'. The minimum, maximum and",
              f"the count over the specification's {LIMIT_US:g} us start-up limit are of the "
              "measured seeds.", ""]

    # result
    misses = []
    if summary["failed"]:
        misses.append(f"{summary['failed']} of {summary['seeds']} seeds failed")
    if summary["over"]:
        misses.append(f"{summary['over']} of {summary['seeds']} seeds over {LIMIT_US:g} us")
    if fit["failures"]:
        lines += ["result    FAILED TO RUN: the fit failed, so no wake ran: " + "; ".join(fit["failures"]), ""]
    elif misses:
        lines += ["result    MISSED: " + ", ".join(misses), ""]
    else:
        lines += [f"result    every seed measured, none over {LIMIT_US:g} us", ""]

    # fit
    lines += ["Fit as printed:", ""]
    lines += [f"  {line}" for line in fit["output"]] or ["  nothing"]
    lines += ["", "Cards that every wake used:", ""]
    lines += [f"  {card}" for card in fit["cards"]] or ["  none"]

    # seeds one by one
    lines += ["", "Failed seeds (logs under build/records/model_seeds/failed):", ""]
    lines += [f"  seed {wake['index']:4d}: {wake['error']}" for wake in wakes if wake["error"]] or ["  none"]
    lines += ["", "Every seed, in the order drawn:", "",
              "| Seed | Cm voltage (mV) | Lm current (uA) | Start-up (us) | Release (us) | Amplitude (mV) |",
              "|------|-----------------|-----------------|---------------|--------------|----------------|"]
    for wake in wakes:
        vseed, iseed = seeds[wake["index"]]
        cells = [f"{wake['index']:4d}", f"{1e3 * vseed:+15.4f}", f"{1e6 * iseed:+15.4f}"]
        result = wake["result"]
        if result:
            cells += [f"{result['startup_us']:13.4f}", f"{result['release_us']:12.4f}",
                      f"{result['amplitude_mv']:14.1f}"]
        else:
            cells += [f"{'failed':>13s}", f"{'':12s}", f"{'':14s}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def figure(value):
    if value is None or not math.isfinite(value):
        return "failed"
    return f"{value:.4f}"


def ordinal(number):
    suffix = "th" if 10 <= number % 100 <= 20 else {1: "st", 2: "nd", 3: "rd"}.get(number % 10, "th")
    return f"{number}{suffix}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=5)
    parser.add_argument("--count", type=int, default=RECORD_COUNT)
    parser.add_argument("--record", type=Path, default=RECORD)
    args = parser.parse_args()
    if args.jobs < 1 or args.count < 1:
        parser.error("-j and --count must be at least 1")

    started = datetime.datetime.now(datetime.timezone.utc)
    clock = time.time()
    commit = circuit_commit()
    cm, lm = motional(BVD.read_text())
    seeds = draw_seeds(args.count, cm, lm)

    # Stale wakes must not stand in for this run's.
    if RUNS.exists():
        shutil.rmtree(RUNS)
    RUNS.mkdir(parents=True)

    fit = run_fit()
    if fit["failures"]:
        wakes = [{"index": index, "result": None, "error": "not run, the fit failed"} for index in range(len(seeds))]
    else:
        wakes = run_wakes(seeds, fit["cards"], args.jobs)
    startups = [wake["result"]["startup_us"] for wake in wakes if wake["result"]]
    summary = summarize(startups, sum(1 for wake in wakes if wake["error"]))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    command = ("python3 scripts/model_records.py " + " ".join(sys.argv[1:])).strip()
    if "MAKELEVEL" in os.environ:
        command = f"make record-model-seeds, which ran {command}"
    header = [f"date      {started:%Y-%m-%d %H:%M} UTC",
              f"commit    {commit}",
              f"command   {command}",
              f"fit       {fit['command']}, {fit['minutes']:.1f} min wall",
              f"corner    {CORNER}, VDD {VDD:g} V, {TEMP:g} C",
              f"run time  {(time.time() - clock) / 60:.1f} min wall with the fit, -j {args.jobs}, "
              f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} min CPU"]
    args.record.parent.mkdir(parents=True, exist_ok=True)
    args.record.write_text(format_record(header, fit, cm, lm, seeds, wakes, summary))
    print(args.record.read_text().split("Fit as printed:")[0])

    return 1 if fit["failures"] or summary["failed"] or summary["over"] else 0


if __name__ == "__main__":
    sys.exit(main())
