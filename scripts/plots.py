# ----------------------------------------------------------------------------
# plots.py: datasheet curves from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bawosc_measure as measure  # noqa: E402
import pushing_post  # noqa: E402
import wake_post  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"slow": "ss, 1.08 V, -20 C", "typ": "tt, 1.2 V, 27 C", "fast": "ff, 1.32 V, 85 C"}
COLOURS = {"slow": "tab:blue", "typ": "tab:green", "fast": "tab:red"}


def wake_curves(folder, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    drawn = 0
    for corner, label in CORNERS.items():
        path = folder / corner / "wake.txt"
        if not path.exists():
            continue
        time, (diff, _, boost, _, enable), _ = wake_post.read_wake(path)
        peak_time, peak_value = measure.envelope(time, diff)
        start = measure.edge_after(time, enable, enable.max() / 2, "rise", 0.0)
        top.semilogy(1e6 * (peak_time - start), 1e3 * np.abs(peak_value), color=COLOURS[corner], label=label)
        step = max(1, len(time) // 20000)
        bottom.plot(1e6 * (time[::step] - start), boost[::step] / boost.max(), color=COLOURS[corner])
        drawn += 1
    if drawn == 0:
        raise SystemExit(f"plots: no wake.txt under {folder}")
    top.set_ylabel("XP-XN envelope (mV peak)")
    top.set_ylim(0.01, 2000)
    top.grid(True, which="both", alpha=0.3)
    top.legend(loc="lower right", fontsize=8)
    bottom.set_ylabel("BOOST")
    bottom.set_xlabel("time from the enable edge (us)")
    bottom.set_xlim(0, 2.5)
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def pushing_curve(folder, output):
    names = sorted(pushing_post.SUPPLIES, key=pushing_post.SUPPLIES.get)
    supplies = [pushing_post.SUPPLIES[name] for name in names]
    frequencies = np.array([pushing_post.read_run(folder / f"pushing_{name}.txt")[0] for name in names])
    figure, axis = plt.subplots(figsize=(6.4, 3.0))
    axis.plot(supplies, 1e6 * (frequencies / frequencies[1] - 1), "o-")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("frequency change (ppm)")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/bawosc", help="folder of a signoff run")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args()
    run = ROOT / args.run / "spec"
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    wake_curves(run / "wake", out / "wake.png")
    pushing_curve(run / "pushing" / "typ", out / "pushing.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
