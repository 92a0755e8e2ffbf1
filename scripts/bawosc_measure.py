# ----------------------------------------------------------------------------
# bawosc_measure.py: waveform measurements for the oscillator benches
# ----------------------------------------------------------------------------

import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Read an ngspice wrdata file holding `columns` vectors on one scale."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable: {error}")
    if data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} fields a row, got {data.shape[1]}")
    if len(data) < 3:
        raise MeasureError(f"{path}: too few rows ({len(data)})")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


# ----------------------------------------------------------------------------
# Crossings and frequency
# ----------------------------------------------------------------------------

def crossings(time, value, level, edge):
    """Interpolated times where value crosses level on a 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, start, stop, level=0.0):
    """Mean frequency from rising crossings between start and stop."""
    edges = crossings(time, value, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising crossings in the window")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# ----------------------------------------------------------------------------
# Envelope and start-up
# ----------------------------------------------------------------------------

def envelope(time, value):
    """Peak of |value| in each half cycle, at the time of that peak."""
    edges = np.concatenate([crossings(time, value, 0.0, "rise"),
                            crossings(time, value, 0.0, "fall")])
    edges.sort()
    if len(edges) < 3:
        raise MeasureError("no oscillation: fewer than three zero crossings")
    bounds = np.searchsorted(time, edges)
    peak_time, peak_value = [], []
    for left, right in zip(bounds[:-1], bounds[1:]):
        if right - left < 1:
            continue
        segment = np.abs(value[left:right])
        where = left + int(np.argmax(segment))
        peak_time.append(time[where])
        peak_value.append(segment.max())
    return np.array(peak_time), np.array(peak_value)


def final_amplitude(peak_time, peak_value, stop, window):
    """Mean envelope over the last `window` seconds before stop."""
    chosen = (peak_time > stop - window) & (peak_time <= stop)
    if chosen.sum() < 4:
        raise MeasureError("too few envelope points in the final window")
    return float(np.mean(peak_value[chosen]))


def startup_time(peak_time, peak_value, final, enable, release, band_db=1.0):
    """Later of the boost release and the last entry into the band, from enable.

    A wake with no release (still boosted or timed out) has no start-up figure.
    """
    if release is None:
        raise MeasureError("the boost was never released")
    low = final * 10 ** (-band_db / 20)
    high = final * 10 ** (band_db / 20)
    outside = np.nonzero((peak_value < low) | (peak_value > high))[0]
    if len(outside) == 0:
        entry = peak_time[0]
    elif outside[-1] == len(peak_value) - 1:
        raise MeasureError("the envelope ends outside the band")
    else:
        entry = peak_time[outside[-1] + 1]
    return max(entry, release) - enable


def ring_down_q(peak_time, peak_value, freq, start, stop):
    """Loaded Q from the slope of log envelope, Q = pi f tau."""
    chosen = (peak_time >= start) & (peak_time <= stop) & (peak_value > 0)
    if chosen.sum() < 10:
        raise MeasureError("too few envelope points for a decay fit")
    slope, _ = np.polyfit(peak_time[chosen], np.log(peak_value[chosen]), 1)
    if slope >= 0:
        raise MeasureError("the envelope does not decay")
    return math.pi * freq / -slope


# ----------------------------------------------------------------------------
# Duty cycle
# ----------------------------------------------------------------------------

def duty_cycle(time, value, level, start, stop):
    """High time over whole periods, rise to rise, in percent."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    if len(rises) < 3:
        raise MeasureError(f"only {len(rises)} rising edges in the window")
    high = 0.0
    for left, right in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > left) & (falls < right)]
        if len(fall) != 1:
            raise MeasureError("not one falling edge in a period")
        high += fall[0] - left
    return 100.0 * high / (rises[-1] - rises[0])


def worst_duty(values):
    """The duty cycle that lies furthest from 50 %."""
    if not values:
        raise MeasureError("no duty cycle given")
    return max(values, key=lambda value: abs(value - 50.0))


def edge_after(time, value, level, edge, after):
    """First crossing after a time, or None."""
    found = crossings(time, value, level, edge)
    found = found[found > after]
    return float(found[0]) if len(found) else None


def main():
    print("bawosc_measure is a library; see scripts/wake_post.py", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
