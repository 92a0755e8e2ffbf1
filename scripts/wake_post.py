# ----------------------------------------------------------------------------
# wake_post.py: start-up, amplitude, frequency and energy of a wake
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bawosc_measure as measure  # noqa: E402

FINAL_WINDOW = 100e-9

# The settling compares the final window with the same window this much
# earlier.
SETTLING_GAP = 200e-9

# XP-XN, CLK, BOOST, TIMEOUT and EN, then the supply power where the deck
# writes it (the records' own wake decks do not)
WAVES = 5
WAVES_AND_SUPPLY = 6


def read_wake(path):
    """Time, the five waves and the supply power, or None for a record without it."""
    try:
        with open(path) as handle:
            fields = len(handle.readline().split())
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}")
    columns = WAVES if fields == 2 * WAVES else WAVES_AND_SUPPLY
    time, waves = measure.read_wrdata(path, columns)
    supply = waves[WAVES] if columns == WAVES_AND_SUPPLY else None
    return time, waves[:WAVES], supply


def supply_energy(time, power, start, stop):
    """Trapezoidal integral of the supply power from start to stop, in joules."""
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"energy window {start:.4g} s to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, power)
    window_time = np.concatenate([[start], time[inside], [stop]])
    window_power = np.concatenate([[edges[0]], power[inside], [edges[1]]])
    return float(np.sum(0.5 * (window_power[1:] + window_power[:-1]) * np.diff(window_time)))


def wake_figures(path, vdd):
    time, (diff, clock, boost, timeout, enable), supply = read_wake(path)
    half = vdd / 2
    stop = time[-1]
    figures, problems = {}, []

    enable_edge = measure.edge_after(time, enable, half, "rise", 0.0)
    if enable_edge is None:
        raise measure.MeasureError("EN never rises")

    peak_time, peak_value = measure.envelope(time, diff)
    final = measure.final_amplitude(peak_time, peak_value, stop, FINAL_WINDOW)
    figures["amplitude_mv"] = 1e3 * final
    earlier = measure.final_amplitude(peak_time, peak_value, stop - SETTLING_GAP, FINAL_WINDOW)
    figures["amplitude_change_pct"] = 100 * abs(final - earlier) / final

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

        # A supply that takes no energy has its sign or its column wrong.
        if supply is None:
            problems.append("the record has no supply column, so the wake has no energy figure")
        else:
            energy = supply_energy(time, supply, enable_edge, enable_edge + start)
            if energy > 0:
                figures["energy_nj"] = 1e9 * energy
            else:
                problems.append(f"the supply energy of the wake is {energy:.4g} J, not positive")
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
