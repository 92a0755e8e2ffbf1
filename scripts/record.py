# ----------------------------------------------------------------------------
# record.py: long runs kept as text records under doc/runs
# ----------------------------------------------------------------------------

import argparse
import datetime
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/records/records.toml"
TARGET_GHZ = 2.53
CORNERS = ("typ", "slow", "fast")
CIRCUIT = "extracted core and bias (merged copies), schematic detector and buffer"


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Figures from signoff sim
# ----------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^(\w+) (\w+): (.*)$")


def read_items(items, line):
    """{name: value} from 'name=value, ...', line being the whole line for messages."""
    values = {}
    for item in items.split(", "):
        name, sep, value = item.partition("=")
        if not sep:
            raise RecordError(f"unreadable figure '{item}' in: {line}")
        try:
            values[name.strip()] = float(value)
        except ValueError as error:
            raise RecordError(f"unreadable value '{value}' in: {line}") from error
    return values


def parse_figures(text, bench):
    """Figures by corner from the 'BENCH CORNER: name=value, ...' lines."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        if "=" not in match.group(3).split(", ")[0]:
            figures.setdefault("messages", []).append(match.group(2) + ": " + match.group(3))
            continue
        figures[match.group(2)] = read_items(match.group(3), line)
    return figures


def start_bench(bench, corners):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(corners), "-j", str(len(corners))]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return command, process


# ----------------------------------------------------------------------------
# Judgements
# ----------------------------------------------------------------------------

def relative(a, b):
    return abs(a - b) / abs(b)


def need(figures, bench, corner, name):
    try:
        return figures[bench][corner][name]
    except KeyError:
        raise RecordError(f"{bench} at {corner} printed no {name}") from None


def judge_lm(figures):
    text = (ROOT / "benches" / "bvd.spice").read_text()
    match = re.search(r"\blm=([0-9.]+)n\b", text)
    if not match:
        raise RecordError("no lm=...n default in benches/bvd.spice")
    lm_now = float(match.group(1))
    freq = need(figures, "lm_select", "typ", "frequency_mhz") / 1e3
    chosen = lm_now * (freq / TARGET_GHZ) ** 2
    return [
        f"Lm in the resonator  {lm_now:.2f} nH",
        f"frequency at 2 ps    {freq:.6f} GHz ({(freq / TARGET_GHZ - 1) * 1e6:+.0f} ppm)",
        f"Lm for {TARGET_GHZ} GHz     {chosen:.2f} nH (frequency scales as Lm^-1/2)",
    ], []


def judge_r1(figures):
    lines, misses = [], []
    vdd = 1.2
    enable, second_enable = 20e-9, 2.52e-6
    det = need(figures, "wake_noseed", "typ", "det_max")
    swing = need(figures, "wake_noseed", "typ", "swing_max")
    release = need(figures, "wake_noseed", "typ", "release_at")
    timed_out = need(figures, "wake_noseed", "typ", "timeout_max") > vdd / 2
    lines.append(f"no seed: highest DET {det:.3f} V, largest XP-XN {1e3 * swing:.0f} mV")
    lines.append(f"no seed: boost ends {1e6 * (release - enable):.3f} us after the enable edge, "
                 f"{'by TIMEOUT' if timed_out else 'by the detector'}")
    if not timed_out:
        misses.append("the wake with no seed did not end in TIMEOUT")

    first = need(figures, "wake_twice", "typ", "first_release") - enable
    second = need(figures, "wake_twice", "typ", "second_release") - second_enable
    timeout = need(figures, "wake_twice", "typ", "timeout_max")
    lines.append(f"two wakes: boost ends {1e6 * first:.3f} us and {1e6 * second:.3f} us after their enable edges, "
                 f"highest TIMEOUT {timeout:.3f} V")
    for name in ("ready_first", "ready_second"):
        if need(figures, "wake_twice", "typ", name) < vdd / 2:
            misses.append(f"READY low at the end of the {name.split('_')[1]} wake")
    if timeout > vdd / 2:
        misses.append("a wake of the pair timed out")
    return lines, misses


def judge_r4(figures):
    lines, misses = [], []
    for corner in CORNERS:
        row = figures["wake_dead_detector"].get(corner)
        if row is None:
            raise RecordError(f"wake_dead_detector printed nothing at {corner}")
        start = row.get("startup_us")
        lines.append(f"{corner}: amplitude {row.get('amplitude_mv', float('nan')):.1f} mV, "
                     f"timed_out {row.get('timed_out')}, startup_us {'none' if start is None else start}")
        if start is not None:
            misses.append(f"a start-up figure was printed at {corner}")
        if row.get("timed_out") != 1:
            misses.append(f"no TIMEOUT at {corner}")
    return lines, misses


def compare_wakes(figures, other, limits):
    lines, misses = [], []
    for name, limit, scale, unit in limits:
        base = need(figures, "wake", "typ", name)
        value = need(figures, other, "typ", name)
        change = relative(value, base) * scale
        lines.append(f"{name:15s} wake {base:.6g}  {other} {value:.6g}  change {change:.3g} {unit} (limit {limit} {unit})")
        if change >= limit:
            misses.append(f"{name} moved by {change:.3g} {unit}")
    return lines, misses


def judge_r5(figures):
    return compare_wakes(figures, "wake_half_step", [
        ("startup_us", 2, 100, "%"),
        ("amplitude_mv", 2, 100, "%"),
        ("frequency_ghz", 50, 1e6, "ppm"),
    ])


def judge_r8(figures):
    return compare_wakes(figures, "wake_seed_minus", [
        ("startup_us", 3, 100, "%"),
        ("amplitude_mv", 3, 100, "%"),
    ])


def judge_model(figures):
    lines, misses = [], []
    for corner in CORNERS:
        model = need(figures, "model", corner, "startup_model_us")
        transistor = need(figures, "model", corner, "startup_transistor_us")
        error = need(figures, "model", corner, "error_pct")
        lines.append(f"{corner:5s} start-up model {model:.4g} us  transistors {transistor:.4g} us  "
                     f"error {error:.3g} % (limit 15 %)")
        if error > 15:
            misses.append(f"error {error:.3g} % at {corner}")
    return lines, misses


RECORDS = {
    "lm_select": ("Lm from one typical run at a 2 ps step", {"lm_select": ["typ"]}, judge_lm),
    "r1_wakes": ("symmetric wake with no seed, and two wakes 1 us apart", {"wake_noseed": ["typ"], "wake_twice": ["typ"]}, judge_r1),
    "r4_dead_detector": ("wake whose detector threshold is never reached", {"wake_dead_detector": list(CORNERS)}, judge_r4),
    "r5_half_step": ("typical wake at half the step", {"wake": ["typ"], "wake_half_step": ["typ"]}, judge_r5),
    "r8_seeds": ("typical wakes from +0.3 mV and -0.3 mV seeds", {"wake": ["typ"], "wake_seed_minus": ["typ"]}, judge_r8),
    "model_agreement": ("start-up of the Verilog-A model against the transistors", {"model": list(CORNERS)}, judge_model),
}


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def run_records(names):
    benches = {}
    for name in names:
        for bench, corners in RECORDS[name][1].items():
            benches.setdefault(bench, set()).update(corners)

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "rtl", "layout"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    started = time.time()
    running = {bench: start_bench(bench, sorted(corners)) for bench, corners in benches.items()}
    outputs, figures, commands = {}, {}, {}
    for bench, (command, process) in running.items():
        outputs[bench], _ = process.communicate()
        commands[bench] = " ".join(command)
        try:
            figures[bench] = parse_figures(outputs[bench], bench)
        except RecordError as error:
            figures[bench] = {"messages": [str(error)]}
        if process.returncode != 0:
            figures[bench].setdefault("messages", []).append(f"signoff sim exit {process.returncode}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60
    wall_minutes = (time.time() - started) / 60

    status = 0
    for name in names:
        title, needed, judge = RECORDS[name]
        lines = [f"{name}: {title}", "",
                 f"date      {datetime.date.today().isoformat()}",
                 f"circuit   {CIRCUIT} at commit {commit}{' with uncommitted changes' if dirty else ''}",
                 f"run time  {wall_minutes:.1f} min wall, {cpu_minutes:.1f} min CPU for all runs started together", ""]
        lines += [f"command   {commands[bench]}" for bench in needed]
        lines.append("")
        failed = [f"{bench} {message}" for bench in needed for message in figures[bench].get("messages", [])]
        try:
            if failed:
                raise RecordError("; ".join(failed))
            found, misses = judge(figures)
            lines += found
            lines += ["", "result    " + ("met" if not misses else "MISSED: " + "; ".join(misses))]
            status |= bool(misses)
        except RecordError as error:
            lines += ["result    FAILED TO RUN: " + str(error)]
            status = 1
        lines += ["", "figures as printed:"]
        for bench in needed:
            lines += ["  " + line for line in outputs[bench].splitlines() if line.startswith(bench + " ")]
        path = ROOT / "doc" / "runs" / f"{name}.txt"
        path.write_text("\n".join(lines) + "\n")
        print(path.read_text())
    return status


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("records", nargs="+", choices=sorted(RECORDS))
    args = parser.parse_args()
    return run_records(args.records)


if __name__ == "__main__":
    sys.exit(main())
