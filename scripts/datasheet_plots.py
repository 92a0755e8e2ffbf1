#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py: generates the doc/img/datasheet_*.png curves
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402

TEMPERATURES = {-20: "tab:blue", 27: "tab:green", 85: "tab:red"}

# (file, [(bench, figure, axis label)])
FIGURES = [
    ("datasheet_wake.png", [
        ("wake",   "startup_us",    "start-up (us)"),
        ("wake",   "energy_nj",     "wake energy (nJ)"),
    ]),
    ("datasheet_steady.png", [
        ("supply", "current_ma",    "supply current (mA)"),
        ("wake",   "amplitude_mv",  "amplitude (mV peak)"),
        ("wake",   "frequency_ghz", "frequency (GHz)"),
    ]),
]


def curve(runs, bench, name, temp, skipped):
    """Supplies, figures and whether each run failed, at one temperature."""
    points = []
    for corner, vdd, corner_temp in datasheet.GRID:
        if corner_temp != temp:
            continue
        run = runs.get((corner, bench))
        if run is None or name not in run["figures"]:
            skipped.append(f"no point for {corner} {bench}.{name}")
            continue
        if run["status"] != "measured":
            skipped.append(f"open point for {corner} {bench}.{name}, from a run that failed")
        points.append((vdd, run["figures"][name], run["status"] != "measured"))
    return points


def plot(axis, points, style, colour, label):
    if not points:
        return
    axis.plot([point[0] for point in points], [point[1] for point in points], style, color=colour, label=label)

    # a figure from a failed run stays, drawn open
    failed = [point for point in points if point[2]]
    if failed:
        axis.plot([point[0] for point in failed], [point[1] for point in failed], "o",
                  color="white", markeredgecolor=colour, markersize=7)


def draw(runs, file, panels, skipped):
    figure, axes = plt.subplots(len(panels), 1, figsize=(5.0, 1.9 * len(panels) + 0.5), sharex=True)
    for axis, (bench, name, label) in zip(axes, panels):
        for temp, colour in TEMPERATURES.items():
            plot(axis, curve(runs, bench, name, temp, skipped), "o-", colour, f"{temp} C")

            # the model's start-up dashed beside the transistors'
            if (bench, name) == ("wake", "startup_us"):
                plot(axis, curve(runs, "model_wake", name, temp, skipped), "s--", colour, f"{temp} C, model")
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)

        # signoff sim prints five digits, 0.1 MHz here, so the axis spans 0.1 % either side
        if name == "frequency_ghz":
            axis.set_ylim(2.53 * 0.999, 2.53 * 1.001)
        axis.ticklabel_format(axis="y", useOffset=False)
    axes[0].legend(fontsize=7, ncol=3, loc="best")
    axes[-1].set_xlabel("VDD (V)")
    axes[-1].set_xticks([vdd for _, vdd, temp in datasheet.GRID if temp == 27])
    figure.tight_layout()
    figure.savefig(file, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", nargs="?", default=str(datasheet.RECORD))
    parser.add_argument("out", nargs="?", default="doc/img")
    args = parser.parse_args(argv)

    try:
        runs = datasheet.read_record(Path(args.record).read_text())
    except (OSError, datasheet.DatasheetError) as error:
        print(f"datasheet_plots: {args.record}: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    skipped = []
    for file, panels in FIGURES:
        draw(runs, out / file, panels, skipped)
        print(f"{out / file}: {(out / file).stat().st_size // 1024} kB")
    for note in sorted(set(skipped)):
        print(f"datasheet_plots: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
