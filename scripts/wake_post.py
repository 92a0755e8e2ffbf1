# ----------------------------------------------------------------------------
# wake_post.py: start-up, amplitude and frequency of a wake
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bawosc_measure as measure  # noqa: E402

FINAL_WINDOW = 100e-9


def wake_figures(path, vdd):
    time, (diff, clock, boost, timeout, enable) = measure.read_wrdata(path, 5)
    half = vdd / 2
    stop = time[-1]
    figures, problems = {}, []

    enable_edge = measure.edge_after(time, enable, half, "rise", 0.0)
    if enable_edge is None:
        raise measure.MeasureError("EN never rises")

    peak_time, peak_value = measure.envelope(time, diff)
    final = measure.final_amplitude(peak_time, peak_value, stop, FINAL_WINDOW)
    figures["amplitude_mv"] = 1e3 * final

    edge_clock = measure.crossings(time, clock, half, "rise")
    if (edge_clock > stop - FINAL_WINDOW).sum() >= 3:
        freq = measure.frequency(time, clock, stop - FINAL_WINDOW, stop, half)
        figures["frequency_ghz"] = freq / 1e9
    else:
        problems.append("CLK does not toggle in the final window")

    release = measure.edge_after(time, boost, half, "fall", enable_edge)
    timed_out = timeout[-1] > half
    figures["timed_out"] = int(timed_out)
    if release is not None:
        figures["release_us"] = 1e6 * (release - enable_edge)
    if timed_out:
        problems.append("the sequencer timed out, so the wake has no start-up figure")
    elif release is None:
        problems.append("the boost was never released, so the wake has no start-up figure")
    else:
        start = measure.startup_time(peak_time, peak_value, final, enable_edge, release)
        figures["startup_us"] = 1e6 * start
    return figures, problems


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=None)
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = Path(args.data) if args.data else Path(folder) / "wake.txt"
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if vdd != vdd:
        print("wake_post: no supply given (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 2

    try:
        figures, problems = wake_figures(path, vdd)
    except measure.MeasureError as error:
        print(f"wake_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for problem in problems:
        print(f"wake_post: {problem}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
