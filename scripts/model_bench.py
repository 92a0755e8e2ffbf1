#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py: block runs, fit and wakes of the amplifier model
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bawosc_measure as measure  # noqa: E402
import model_fit as fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
OSDI = [ROOT / "build" / "model" / "bawosc_amp.osdi", ROOT / "build" / "model" / "bawosc_det.osdi"]

# Ramp slopes of det_ramp.sp, in mV/ns
DET_SLOW = 1.0
DET_FAST = 10.0

# windows of the fit decks, from their sources (s)
RELEASE_EDGE = 30.05e-9
ENABLE_EDGE = 5.05e-9
DET_EN_EDGE = 190e-9
OFF_WINDOW = (2e-9, 20e-9)
NOMINAL_SMALL = (60e-9, 79e-9)
BOOST_SMALL = (200e-9, 219e-9)
NOMINAL_STEPS = 79e-9
BOOST_STEPS = 20e-9

# The agreement wakes stop at 1.8 us, not at the wake bench's 2.2 us, for
# 82 % of the run time. The envelope has then relaxed for about seven
# resonator time constants after the release, and a typical 2.2 us wake cut
# at 1.8 us gives the same start-up to five digits. The run halts on a ramp
# that reads the time in us, because ending it on a time breakpoint (a .tran
# stop or 'stop when time') failed at slow with a last step of 5e-24 s.
AGREEMENT_STOP_US = 1.8

# Niceness of the fit decks
FIT_NICE = 10

# The limiting settles within a period or two, so the envelope lag stands at
# the floor that keeps the rectified ripple down to about 2 %.
LAG_FLOOR = 1e-9
BOOST_LAG_FLOOR = 10e-12

FINAL_WINDOW = 100e-9
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

def inline(text, seen=()):
    """Deck text with $ROOT set and every project include written in place."""
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if include and include.group(1).startswith(str(ROOT)):
            path = Path(include.group(1))
            if path in seen:
                raise BenchError(f"{path} includes itself")
            if not path.is_file():
                raise BenchError(f"missing include {path}")
            lines.append(inline(path.read_text(), seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(deck, folder, name, header):
    """Write folder/name.sp: the deck's title, the header lines, then its body."""
    text = Path(deck).read_text()
    title, _, body = text.partition("\n")
    path = Path(folder) / f"{name}.sp"
    path.write_text(title + "\n" + "\n".join(header) + "\n" + inline(body) + "\n")
    return path


def stop_at(path, stop_us):
    """Rewrite the deck at path to halt its one run at the first step past stop_us."""
    text = path.read_text()
    text, controls = re.subn(r"^\.control$", "Vstopclock stopclock 0 pwl(0 0 1 1e6)\n.control", text,
                             flags=re.MULTILINE)
    text, runs = re.subn(r"^run$", f"save v(stopclock)\nstop when v(stopclock) > {stop_us:g}\nrun", text,
                         flags=re.MULTILINE)
    if (controls, runs) != (1, 1):
        raise BenchError(f"{path.name} must hold one .control and one 'run' line, not {controls} and {runs}")
    path.write_text(text)


def ngspice(path, env=None, timeout=3600, nice=0):
    """Run one deck in its folder, niced by nice, and return its log."""
    log = path.with_suffix(".log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["nice", "-n", str(nice), "ngspice", "-b", path.name], cwd=path.parent,
                                    env=env, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{path.name} ran past {timeout} s")
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{path.name} stopped with exit {result.returncode} (log {log})")
    if re.search(r"^\s*(Error|error):|simulation\(s\) aborted|Timestep too small", text, re.MULTILINE):
        raise BenchError(f"{path.name} reported an error (log {log})")
    return text


def printed(text, names):
    """Values echoed as 'name = value' in a log, one for each name."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"'{name}' printed {len(found)} times")
        values[name] = float(found[0])
    return values


def read_columns(path, count):
    """Time and value columns of a wrdata file of count vectors."""
    time, columns = measure.read_wrdata(path, count)
    return time, columns


# ----------------------------------------------------------------------------
# Block runs and fit
# ----------------------------------------------------------------------------

def block_runs(folder, header, workers, detector=True):
    """Admittance, three conductance transients and, where asked, the detector ramps.

    The decks run at a lower priority, so that a transistor wake beside them
    keeps its core.
    """
    names = ["fit_enable", "fit_nominal", "fit_boost", "fit_ac"] + (["det_ramp"] if detector else [])
    decks = {name: compose(DECKS / f"{name}.sp", folder, name, header) for name in names}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        logs = dict(zip(names, pool.map(lambda name: ngspice(decks[name], nice=FIT_NICE), names)))
    ac = printed(logs["fit_ac"], ["nominal_g", "nominal_b", "boost_g", "boost_b"])
    det = printed(logs["det_ramp"], ["trip_slow_mv", "trip_fast_mv"]) if detector else None
    nominal, boost, enable = (read_columns(Path(folder) / f"{name}.txt", 3)
                              for name in ("fit_nominal", "fit_boost", "fit_enable"))
    return ac, det, nominal, boost, enable


def conductance_periods(run, start, stop):
    """Per-period time, amplitude and in-phase negative conductance."""
    time, (voltage, current, _) = run
    middle, amplitude, admittance = fit.periods(time, voltage, current, start, stop)
    return middle, amplitude, -admittance.real


def settled_levels(run, after):
    """Amplitude and conductance over the last third of each drive step."""
    time, (_, _, level) = run
    points = []
    for start, stop, _ in fit.steps(time, level):
        if start < after:
            continue
        _, amplitude, conductance = conductance_periods(run, stop - (stop - start) / 3, stop)
        points.append((amplitude.mean(), conductance.mean(), start, stop))
    if len(points) < 4:
        raise BenchError("fewer than four drive steps found")
    return points


def detector_levels(trip_slow_mv, trip_fast_mv):
    """Threshold (mV) and latency (ns) from the trip levels on the two slopes."""
    latency = (trip_fast_mv - trip_slow_mv) / (DET_FAST - DET_SLOW)
    if not latency > 0:
        raise BenchError("the detector trips lower on the faster slope")
    return trip_slow_mv - DET_SLOW * latency, latency


def error_pct(model_us, transistor_us):
    """Start-up error of the model, in % of the transistors' start-up."""
    if not (model_us > 0 and transistor_us > 0):
        raise BenchError("a start-up is not a positive time")
    return 100 * abs(model_us - transistor_us) / transistor_us


def fit_corner(ac, det, nominal, boost, enable):
    """Model cards and printed figures from the block runs at one corner.

    det, the detector's trip levels, may be None, and then the detector is
    left out of the figures and its card is None.
    """
    figures, cards = {}, {}

    # small-signal conductance before the steps
    _, nominal_amp, nominal_small = conductance_periods(nominal, *NOMINAL_SMALL)
    _, boost_amp, boost_small = conductance_periods(enable, *BOOST_SMALL)
    small = {"nominal": (nominal_amp.mean(), nominal_small.mean()),
             "boost": (boost_amp.mean(), boost_small.mean())}

    # The loss is fitted at nominal and shared with boost. Fitted alone, the
    # boosted curve is near a parabola and trades G against the loss.
    shape_fits, loss = {}, None
    for name, run, after in (("nominal", nominal, NOMINAL_STEPS), ("boost", boost, BOOST_STEPS)):
        points = settled_levels(run, after)
        amplitudes = [small[name][0]] + [point[0] for point in points]
        conductances = [small[name][1]] + [point[1] for point in points]
        g, limit, shape, loss, residual = fit.fit_describing(amplitudes, conductances, loss)
        _, step_amp, step_g = conductance_periods(run, points[0][2], points[-1][3])
        shape_fits[name] = (g, limit, shape, loss, residual, (step_amp, step_g, small[name][0]))

    # limiting lag across the steps of both runs
    limit_tau = fit.fit_lag([(*steps, g, limit, shape, loss)
                             for g, limit, shape, loss, _, steps in shape_fits.values()], LAG_FLOOR)

    # loss while the core is off, before the enable ramp
    _, _, off = conductance_periods(enable, *OFF_WINDOW)
    g_off = -off.mean()
    if not g_off > 0:
        raise BenchError("the pads show no loss while the core is off")

    # boost release and enable ramp, small signal
    # With no step at the release the boost lag does nothing, so it stands at
    # its floor rather than failing the fit.
    times, _, falling = conductance_periods(nominal, RELEASE_EDGE, NOMINAL_SMALL[1])
    if abs(small["boost"][1] - small["nominal"][1]) > 0.1 * small["nominal"][1]:
        boost_tau = fit.fit_release(times, falling, RELEASE_EDGE, small["nominal"][1], small["boost"][1])
    else:
        boost_tau = BOOST_LAG_FLOOR
        print("model_bench: no conductance step at the boost release, so the boost lag stands at "
              "its floor", file=sys.stderr)
    times, _, rising = conductance_periods(enable, ENABLE_EDGE, DET_EN_EDGE)
    enable_tau, enable_width = fit.fit_enable(times, rising, ENABLE_EDGE, small["nominal"][1],
                                              small["boost"][1], boost_tau, g_off)

    # model cards
    for name in ("nominal", "boost"):
        g, limit, shape = shape_fits[name][:3]
        cards[f"g_{name}"], cards[f"limit_{name}"] = fit.model_conductance(g, limit)
        cards[f"shape_{name}"] = shape
        cards[f"c_{name}"] = fit.model_capacitance(ac[f"{name}_b"], cards[f"g_{name}"])
    cards["loss"] = loss
    cards["g_off"] = g_off
    cards["coupling_tau"] = fit.COUPLING_TAU
    cards["enable_tau"] = enable_tau
    cards["enable_width"] = enable_width
    cards["boost_tau"] = boost_tau
    cards["limit_tau"] = limit_tau
    detector = None
    if det is not None:
        trip, latency = detector_levels(det["trip_slow_mv"], det["trip_fast_mv"])
        detector = {"trip": 1e-3 * trip, "latency": 1e-9 * latency}

    # G in the ratio is the small-signal negative conductance, G less the loss
    g_nominal = shape_fits["nominal"][0] - loss
    g_boost = shape_fits["boost"][0] - loss
    figures["g_nominal_ms"] = 1e3 * g_nominal
    figures["g_boost_ms"] = 1e3 * g_boost
    figures["g_boost_ratio"] = g_boost / g_nominal
    figures["ac_g_nominal_ms"] = -1e3 * ac["nominal_g"]
    figures["ac_g_boost_ms"] = -1e3 * ac["boost_g"]
    figures["limit_nominal_ma"] = 1e3 * shape_fits["nominal"][1]
    figures["limit_boost_ma"] = 1e3 * shape_fits["boost"][1]
    figures["shape_nominal"] = shape_fits["nominal"][2]
    figures["shape_boost"] = shape_fits["boost"][2]
    figures["loss_ms"] = 1e3 * loss
    figures["residual_pct"] = max(shape_fits["nominal"][4], shape_fits["boost"][4])
    figures["capacitance_ff"] = 1e15 * ac["nominal_b"] / fit.OMEGA
    figures["capacitance_boost_ff"] = 1e15 * ac["boost_b"] / fit.OMEGA
    figures["g_off_ms"] = 1e3 * g_off
    figures["enable_delay_ns"] = 1e9 * enable_tau * math.log(2)
    figures["enable_width"] = enable_width
    figures["boost_lag_ns"] = 1e9 * boost_tau
    figures["lag_ns"] = 1e9 * limit_tau
    if detector is not None:
        figures["trip_mv"] = 1e3 * detector["trip"]
        figures["latency_ns"] = 1e9 * detector["latency"]
    return figures, cards, detector


# ----------------------------------------------------------------------------
# Wakes
# ----------------------------------------------------------------------------

def card(name, kind, values, vdd):
    """One .model line, with the logic threshold at half the supply."""
    listed = " ".join(f"{key}={value:.6g}" for key, value in values.items())
    return f".model {name} {kind} {listed} logic_half={vdd / 2:.6g}"


def model_cards(cards, detector, vdd):
    """The .model lines of the amplifier and, where fitted, the detector."""
    lines = [card("amplifier", "bawosc_amp", cards, vdd)]
    if detector is not None:
        lines.append(card("detector", "bawosc_det", detector, vdd))
    return lines


def read_cards(path, names=("amplifier", "detector")):
    """The .model lines that a fit wrote, which must be exactly those of names."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith(".model ")]
    if [line.split()[1] for line in lines] != list(names):
        raise BenchError(f"{path} does not hold exactly the cards {', '.join(names)}")
    return lines


def detector_card(folder, header, vdd, env=None):
    """The detector's .model line from its two ramps on the netlist of header."""
    log = ngspice(compose(DECKS / "det_ramp.sp", folder, "det_ramp", header), env=env)
    det = printed(log, ["trip_slow_mv", "trip_fast_mv"])
    trip, latency = detector_levels(det["trip_slow_mv"], det["trip_fast_mv"])
    return card("detector", "bawosc_det", {"trip": 1e-3 * trip, "latency": 1e-9 * latency}, vdd)


def model_wake(folder, cards, vdd, temp, vseed=0.3e-3, iseed=0.0, name="model_wake", stop_us=None):
    """Start-up, release and final amplitude of the models on the resonator.

    cards are the .model lines of a fit at the same corner. The seeds are
    the voltage on Cm and the current in Lm at the enable edge. stop_us, where
    given, halts the run earlier than the deck ends it.
    """
    folder = Path(folder)
    for path in OSDI:
        if not path.is_file():
            raise BenchError(f"missing {path} (make model)")
    init = folder / f"{name}.init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in OSDI))
    header = [f".param vdd={vdd:.6g}", f".temp {temp:.6g}"] + list(cards)
    path = compose(DECKS / "model_wake.sp", folder, name, header)
    text = path.read_text()
    for param, value in (("vseed", vseed), ("iseed", iseed)):
        text, count = re.subn(rf"^\.param {param} += .*$", f".param {param} = {value:.6g}", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"model_wake.sp must set {param} once")
    path.write_text(text.replace("wrdata model_wake.txt", f"wrdata {name}.txt"))
    if stop_us:
        stop_at(path, stop_us)
    ngspice(path, env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
    return wake_startup(folder / f"{name}.txt", vdd)


def wake_startup(path, vdd):
    """Start-up, release and final amplitude from a model wake's record."""
    time, (diff, boost, timeout, enable) = measure.read_wrdata(path, 4)
    half = vdd / 2
    edge = measure.edge_after(time, enable, half, "rise", 0.0)
    if edge is None:
        raise BenchError("EN never rises in the model wake")
    if timeout[-1] > half:
        raise BenchError("the model wake timed out")
    release = measure.edge_after(time, boost, half, "fall", edge)
    if release is None:
        raise BenchError("the model wake never released the boost")
    peak_time, peak_value = measure.envelope(time, diff)
    final = measure.final_amplitude(peak_time, peak_value, time[-1], FINAL_WINDOW)
    start = measure.startup_time(peak_time, peak_value, final, edge, release)
    return {"startup_us": 1e6 * start, "release_us": 1e6 * (release - edge), "amplitude_mv": 1e3 * final}


def transistor_wake(folder, header, stop_us):
    """The wake bench's own deck on the same netlist, halted at stop_us, read by its own script."""
    path = compose(ROOT / "benches" / "wake.sp", folder, "wake", header)
    stop_at(path, stop_us)
    ngspice(path, timeout=5400)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "wake_post.py"),
                             "--data", str(Path(folder) / "wake.txt"), "--vdd", os.environ["SIGNOFF_VDD"]],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"wake_post failed: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    if "startup_us" not in figures:
        raise BenchError(f"the transistor wake has no start-up: {result.stderr.strip()}")
    return figures


# ----------------------------------------------------------------------------
# Modes
# ----------------------------------------------------------------------------

def signoff_header():
    try:
        return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run through signoff") from None


def fit_mode(folder, header, workers, vdd, detector=True):
    """Block runs and fit; the cards are also left in the run folder."""
    ac, det, nominal, boost, enable = block_runs(folder, header, workers, detector)
    figures, cards, detector = fit_corner(ac, det, nominal, boost, enable)
    lines = model_cards(cards, detector, vdd)
    (Path(folder) / "model_cards.spice").write_text("\n".join(lines) + "\n")
    return figures, lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["fit", "wake", "model"])
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args()

    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        header = signoff_header()
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        figures = {}
        if args.mode == "model":
            with ThreadPoolExecutor(max_workers=1) as pool:
                transistor = pool.submit(transistor_wake, folder, header, AGREEMENT_STOP_US)
                fitted, cards = fit_mode(folder, header, args.workers, vdd)
                model = model_wake(folder, cards, vdd, temp, stop_us=AGREEMENT_STOP_US)
                wake = transistor.result()
            figures.update(fitted)
            figures["startup_model_us"] = model["startup_us"]
            figures["startup_transistor_us"] = wake["startup_us"]
            figures["amplitude_model_mv"] = model["amplitude_mv"]
            figures["amplitude_transistor_mv"] = wake["amplitude_mv"]
            figures["error_pct"] = error_pct(model["startup_us"], wake["startup_us"])
        else:
            # The fit alone leaves the detector out, since its rows judge
            # the amplifier and its ramps would only add run time.
            fitted, cards = fit_mode(folder, header, args.workers, vdd, detector=args.mode == "wake")
            figures.update(fitted)
            if args.mode == "wake":
                model = model_wake(folder, cards, vdd, temp)
                figures["startup_us"] = model["startup_us"]
                figures["amplitude_mv"] = model["amplitude_mv"]
    except (BenchError, fit.FitError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
