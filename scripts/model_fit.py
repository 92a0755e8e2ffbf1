# ----------------------------------------------------------------------------
# model_fit.py: amplifier model parameters from block runs
# ----------------------------------------------------------------------------

import math

import numpy as np

FREQUENCY = 2.53e9
OMEGA = 2 * math.pi * FREQUENCY

# The coupling corner is fixed in the model, about that of the core's gate
# bias network, so the fit takes it out of the measured admittance.
COUPLING_TAU = 0.25e-9

# in-phase share and susceptance of the coupling high-pass at 2.53 GHz
_WT = OMEGA * COUPLING_TAU
COUPLING_REAL = _WT**2 / (1 + _WT**2)
COUPLING_IMAG = _WT / (1 + _WT**2)


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Model characteristics
# ----------------------------------------------------------------------------

def conductance(amplitude, g, limit, shape, loss=0.0):
    """Negative conductance seen by a sine of the given peak amplitude."""
    amplitude = np.asarray(amplitude, dtype=float)
    # The search tries far parameters, whose overflow it then rejects.
    with np.errstate(over="ignore", divide="ignore", invalid="ignore"):
        return g / (1 + (g * amplitude / limit) ** shape) ** (1 / shape) - loss


def enable_ramp(time, edge, enable_tau, enable_width, g_nominal, g_boost, boost_tau, g_off):
    """Small-signal conductance after EN and BOOST rise together at edge."""
    age = np.clip(np.asarray(time, dtype=float) - edge, 0, None)
    bias = 1 - np.exp(-age / enable_tau)
    blend = 1 - np.exp(-age / boost_tau)
    on = 0.5 * (1 + np.tanh((bias - 0.5) / enable_width))
    return on * (g_nominal + (g_boost - g_nominal) * blend) - (1 - on) * g_off


def release(time, edge, g_nominal, g_boost, boost_tau):
    """Small-signal conductance after BOOST falls at edge."""
    age = np.clip(np.asarray(time, dtype=float) - edge, 0, None)
    return g_nominal + (g_boost - g_nominal) * np.exp(-age / boost_tau)


def lagged(amplitudes, step, limit_tau, start):
    """Envelope that follows the amplitude of each period through the lag."""
    keep = math.exp(-step / limit_tau)
    envelope = np.empty(len(amplitudes))
    level = start
    for index, amplitude in enumerate(amplitudes):
        level = amplitude + (level - amplitude) * keep
        envelope[index] = level
    return envelope


# ----------------------------------------------------------------------------
# Fundamental of each period
# ----------------------------------------------------------------------------

def periods(time, voltage, current, start, stop, frequency=FREQUENCY, points=64):
    """Middle time, amplitude and admittance of each whole period in [start, stop).

    The current is the current into the pads. Both waveforms are resampled
    on a uniform grid and reduced to their fundamental phasors.
    """
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or not np.all(np.diff(time) >= 0):
        raise FitError("waveform time does not increase")
    if start < time[0] or stop > time[-1]:
        raise FitError(f"window {start:g} to {stop:g} s lies outside the run")
    period = 1 / frequency
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise FitError("window shorter than one period")
    grid = start + period * np.arange(count * points) / points
    phase = np.exp(-2j * math.pi * np.arange(points) / points)
    v = np.interp(grid, time, voltage).reshape(count, points)
    i = np.interp(grid, time, current).reshape(count, points)
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise FitError(f"a waveform is not a number within {start:g} to {stop:g} s")
    v_phasor = 2 * (v * phase).mean(axis=1)
    i_phasor = 2 * (i * phase).mean(axis=1)
    if np.any(np.abs(v_phasor) == 0):
        raise FitError("a period has no voltage")
    middle = start + period * (np.arange(count) + 0.5)
    return middle, np.abs(v_phasor), i_phasor / v_phasor


def steps(time, level, tolerance=1e-6):
    """(start, stop, level) of each span over which the drive level holds."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    changes = np.flatnonzero(np.abs(np.diff(level)) > tolerance)
    spans, begin = [], 0
    for index in list(changes) + [len(level) - 1]:
        if index > begin:
            spans.append((time[begin], time[index], float(np.median(level[begin:index + 1]))))
        begin = index + 1
    return [span for span in spans if span[1] - span[0] > 2 / FREQUENCY]


# ----------------------------------------------------------------------------
# Least squares
# ----------------------------------------------------------------------------

def least_squares(residuals, start, iterations=200):
    """Levenberg-Marquardt on a residual function of a parameter vector."""
    params = np.asarray(start, dtype=float)
    error = residuals(params)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(params)))
        for column in range(len(params)):
            shifted = params.copy()
            delta = 1e-6 * max(1.0, abs(params[column]))
            shifted[column] += delta
            jacobian[:, column] = (residuals(shifted) - error) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        improved = False
        while damping < 1e10:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = params + step
            trial_error = residuals(trial)
            trial_cost = float(trial_error @ trial_error)
            if np.isfinite(trial_cost) and trial_cost < cost:
                converged = cost - trial_cost < 1e-14 * max(cost, 1e-30)
                params, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 10, 1e-12)
                improved = True
                break
            damping *= 10
        if not improved or converged:
            break
    if not np.all(np.isfinite(params)):
        raise FitError("the fit did not converge")
    return params, error


def fit_describing(amplitudes, conductances, loss=None):
    """G, limit current, shape and loss from the conductance at four or more amplitudes.

    With loss given, only G, limit and shape are fitted. Returns (g, limit,
    shape, loss, residual_pct), the residual as the rms deviation over the
    largest conductance.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    if len(amplitudes) < 4 or len(amplitudes) != len(conductances):
        raise FitError("the fit needs the conductance at four or more amplitudes")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(conductances))):
        raise FitError("a conductance or amplitude is not a number")
    if np.any(amplitudes <= 0):
        raise FitError("every amplitude must be positive")
    if len(np.unique(amplitudes)) < 4:
        raise FitError("the fit needs four different amplitudes")
    scale = float(np.max(conductances))
    if not scale > 0:
        raise FitError("the conductance is never negative across the pads")
    order = np.argsort(amplitudes)

    def unpack(log_params):
        values = np.exp(log_params)
        return (*values, loss) if loss is not None else tuple(values)

    def residuals(log_params):
        return (conductance(amplitudes, *unpack(log_params)) - conductances) / scale

    best = None
    loss_starts = (None,) if loss is not None else (0.1 * scale, scale, 3 * scale)
    for loss_start in loss_starts:
        for shape_start in (1.0, 2.0, 4.0):
            extra = loss if loss is not None else loss_start
            start = [conductances[order[0]] + extra, float(np.max(conductances * amplitudes)) + extra,
                     shape_start]
            if loss is None:
                start.append(loss_start)
            params, error = least_squares(residuals, np.log(start))
            if best is None or error @ error < best[1] @ best[1]:
                best = (params, error)
    g, limit, shape, fitted_loss = unpack(best[0])
    residual_pct = 100 * math.sqrt(float(np.mean(best[1] ** 2)))
    return float(g), float(limit), float(shape), float(fitted_loss), residual_pct


def fit_time_constant(residuals_of_tau, low, high):
    """Time constant in [low, high] that minimises a sum of squares (golden section)."""
    def cost(log_tau):
        error = residuals_of_tau(math.exp(log_tau))
        return float(error @ error)

    left, right = math.log(low), math.log(high)
    ratio = (math.sqrt(5) - 1) / 2
    inner_left = right - ratio * (right - left)
    inner_right = left + ratio * (right - left)
    cost_left, cost_right = cost(inner_left), cost(inner_right)
    for _ in range(80):
        if cost_left < cost_right:
            right, inner_right, cost_right = inner_right, inner_left, cost_left
            inner_left = right - ratio * (right - left)
            cost_left = cost(inner_left)
        else:
            left, inner_left, cost_left = inner_left, inner_right, cost_right
            inner_right = left + ratio * (right - left)
            cost_right = cost(inner_right)
    tau = math.exp((left + right) / 2)
    if not math.isfinite(tau):
        raise FitError("a time constant did not converge")
    if tau < low * 1.01 or tau > high * 0.99:
        raise FitError(f"a time constant ran to the edge of its range ({tau:g} s)")
    return tau


def fit_enable(times, conductances, edge, g_nominal, g_boost, boost_tau, g_off):
    """Enable lag and width from the small-signal conductance after the enable edge."""
    times = np.asarray(times, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    if len(times) < 10 or len(times) != len(conductances):
        raise FitError("the enable transient has too few periods")
    scale = g_boost

    def residuals(log_params):
        enable_tau, width = np.exp(log_params)
        model = enable_ramp(times, edge, enable_tau, width, g_nominal, g_boost, boost_tau, g_off)
        return (model - conductances) / scale

    above = conductances > 0.5 * g_boost
    if not np.any(above):
        raise FitError("the conductance never reaches half its boosted value")
    half = times[np.argmax(above)] - edge
    if not half > 0:
        raise FitError("the conductance never reaches half its boosted value")
    best = None
    for width in (0.05, 0.15, 0.4):
        params, error = least_squares(residuals, np.log([half / math.log(2), width]))
        if best is None or error @ error < best[1] @ best[1]:
            best = (params, error)
    enable_tau, width = np.exp(best[0])
    if width > 1:
        raise FitError("the enable width ran past its range")
    return float(enable_tau), float(width)


def fit_release(times, conductances, edge, g_nominal, g_boost):
    """Boost lag from the small-signal conductance after BOOST falls."""
    times = np.asarray(times, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    if len(times) < 10:
        raise FitError("the release transient has too few periods")
    return fit_time_constant(
        lambda tau: (release(times, edge, g_nominal, g_boost, tau) - conductances) / g_boost,
        10e-12, 1e-6)


def fit_lag(runs, floor, step=1 / FREQUENCY):
    """Limiting lag from the conductance of each period across amplitude steps.

    Each run is (amplitudes, conductances, amplitude before the first step,
    g, limit, shape, loss). A lag below the floor reads as the floor.
    """
    for amplitudes, conductances, *_ in runs:
        if len(amplitudes) < 10 or len(amplitudes) != len(conductances):
            raise FitError("the amplitude steps have too few periods")

    def residuals(tau):
        parts = []
        for amplitudes, conductances, before, g, limit, shape, loss in runs:
            envelope = lagged(np.asarray(amplitudes, dtype=float), step, tau, before)
            model = conductance(envelope, g, limit, shape, loss)
            parts.append((model - conductances) / np.max(conductances))
        return np.concatenate(parts)

    try:
        return fit_time_constant(residuals, floor, 1e-6)
    except FitError:
        at_floor, above = residuals(floor), residuals(1.5 * floor)
        if at_floor @ at_floor <= above @ above:
            return floor
        raise


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

def model_conductance(g_fit, limit_fit):
    """Model G and limit that give the fitted in-phase conductance at 2.53 GHz.

    The coupling high-pass passes only part of G in phase.
    """
    return g_fit / COUPLING_REAL, limit_fit / COUPLING_REAL


def model_capacitance(susceptance, g_model):
    """Model capacitance from the small-signal susceptance at 2.53 GHz."""
    return susceptance / OMEGA + g_model * COUPLING_IMAG / OMEGA
