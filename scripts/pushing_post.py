# ----------------------------------------------------------------------------
# pushing_post.py: frequency change across the supply range
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bawosc_measure as measure  # noqa: E402

SUPPLIES = {"1080": 1.08, "1200": 1.20, "1320": 1.32}
WINDOW = 100e-9
ENDS = 10e-9


def read_run(path):
    """Frequency, and the envelope's change from the first to the last 10 ns of the window in %."""
    time, (diff,) = measure.read_wrdata(path, 1)
    stop = time[-1]
    frequency = measure.frequency(time, diff, stop - WINDOW, stop)
    peak_time, peak_value = measure.envelope(time, diff)
    early = measure.final_amplitude(peak_time, peak_value, stop - WINDOW + ENDS, ENDS)
    late = measure.final_amplitude(peak_time, peak_value, stop, ENDS)
    return frequency, 100 * abs(late - early) / early


def pushing_ppm(frequencies):
    """Largest change from the 1.2 V frequency, in ppm."""
    if set(frequencies) != set(SUPPLIES):
        raise measure.MeasureError(f"need runs at {sorted(SUPPLIES)}, got {sorted(frequencies)}")
    nominal = frequencies["1200"]
    return max(abs(frequencies[name] / nominal - 1) for name in ("1080", "1320")) * 1e6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        runs = {name: read_run(Path(args.folder) / f"pushing_{name}.txt") for name in SUPPLIES}
        push = pushing_ppm({name: run[0] for name, run in runs.items()})
    except measure.MeasureError as error:
        print(f"pushing_post: {error}", file=sys.stderr)
        return 1
    for name, (frequency, _) in runs.items():
        print(f"frequency_{name}_ghz = {frequency / 1e9:.7f}")
    for name, (_, change) in runs.items():
        print(f"amplitude_change_{name}_pct = {change:.4g}")
    print(f"amplitude_change_pct = {max(change for _, change in runs.values()):.4g}")
    print(f"pushing_ppm = {push:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
