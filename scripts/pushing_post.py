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


def run_frequency(path):
    time, (diff,) = measure.read_wrdata(path, 1)
    return measure.frequency(time, diff, time[-1] - WINDOW, time[-1])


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
        frequencies = {name: run_frequency(Path(args.folder) / f"pushing_{name}.txt") for name in SUPPLIES}
        push = pushing_ppm(frequencies)
    except measure.MeasureError as error:
        print(f"pushing_post: {error}", file=sys.stderr)
        return 1
    for name, value in frequencies.items():
        print(f"frequency_{name}_ghz = {value / 1e9:.7f}")
    print(f"pushing_ppm = {push:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
