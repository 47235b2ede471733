"""Measurements on ngspice waveforms: tone bin, settling, step charge, transition DNL and trim words."""

import math

import numpy as np

class MeasureError(RuntimeError):
    pass


# WAVEFORM FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with one time column per vector.

    wrdata writes the pairs (time, value) side by side, so a file of n vectors has 2n columns.
    """
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if raw.shape[0] < 2 or raw.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns and two rows at least, got {raw.shape}")
    if not np.all(np.isfinite(raw)):
        raise MeasureError(f"{path}: a value is not finite")
    time = raw[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: raw[:, 2 * index + 1] for index, name in enumerate(names)}


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time, value


def _interpolate(time, value, grid):
    # ngspice repeats a time point at breakpoints; keep the last value there
    keep = np.append(np.diff(time) > 0, True)
    return np.interp(grid, time[keep], value[keep])


def _window(time, value, start, stop):
    """The piecewise-linear waveform cut to [start, stop]: its corners, with the two ends
    interpolated, and the width of each segment between them."""
    inside = (time > start) & (time < stop)
    edges = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([_interpolate(time, value, [start])[0]], value[inside],
                             [_interpolate(time, value, [stop])[0]]))
    return edges, levels, np.diff(edges)


# TONE BIN

def _segment_weights(theta):
    """Integrals over x in [0, 1] of exp(-j theta x) and of x exp(-j theta x)."""
    small = np.abs(theta) < 1e-2
    safe = np.where(small, 1.0, theta)
    c = -1j * safe
    whole = (np.exp(c) - 1) / c
    ramp = np.exp(c) / c - (np.exp(c) - 1) / c**2
    t = theta
    whole_series = 1 - 1j * t / 2 - t**2 / 6 + 1j * t**3 / 24 + t**4 / 120
    ramp_series = 0.5 - 1j * t / 3 - t**2 / 8 + 1j * t**3 / 30 + t**4 / 144
    return np.where(small, whole_series, whole), np.where(small, ramp_series, ramp)


def tone_bin(time, value, start, period, periods=128, bin_index=5):
    """Complex peak amplitude of one Fourier bin of a continuous waveform.

    The window is exactly `periods` clock periods from `start`. The piecewise-linear output that
    ngspice writes is integrated exactly against the bin's exponential, which is the limit of
    resampling it on an ever finer uniform grid, so the replica's images at the clock rate plus
    and minus the tone cancel out and no point sampling folds them onto the tone.
    """
    time, value = _checked(time, value)
    window = periods * period
    stop = start + window
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError("the waveform does not cover the window")
    edges, levels, width = _window(time, value, start, stop)
    keep = width > 0
    omega = 2 * np.pi * bin_index / window
    whole, ramp = _segment_weights(omega * width[keep])
    left = levels[:-1][keep]
    right = levels[1:][keep]
    rotation = np.exp(-1j * omega * (edges[:-1][keep] - start))
    integral = np.sum(rotation * width[keep] * (left * whole + (right - left) * ramp))
    return 2.0 * integral / window


def level_dbc(reference, bins):
    """Power of the given bins together, in dB against the reference bin."""
    if reference == 0:
        raise MeasureError("the reference bin is zero")
    power = float(np.sum(np.abs(np.asarray(bins, dtype=complex)) ** 2))
    if power == 0:
        raise MeasureError("the bins hold no power, which no simulation gives")
    return 10.0 * math.log10(power / abs(reference) ** 2)


def cancellation_db(reference, cancelled):
    """Depth of cancellation: the tone bin alone against the tone bin with the replica."""
    if reference == 0:
        raise MeasureError("the reference bin is zero")
    if cancelled == 0:
        raise MeasureError("the cancelled bin is exactly zero, which no simulation gives")
    return 20.0 * math.log10(abs(reference) / abs(cancelled))


# SETTLING

def settle_time(time, real, ideal, edge, step, tolerance=1e-3):
    """Time from `edge` after which |real - ideal| stays within tolerance x |step|.

    Returns the time of the last sample outside the band, less the edge. A run that ends
    outside the band has not settled and raises.
    """
    time, real = _checked(time, real)
    _, ideal = _checked(time, ideal)
    if step == 0:
        raise MeasureError("the step is zero")
    after = time >= edge
    if not np.any(after):
        raise MeasureError("the waveform ends before the edge")
    error = np.abs(real[after] - ideal[after])
    band = tolerance * abs(step)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == error.size - 1:
        raise MeasureError("the output has not settled by the end of the run")
    return float(time[after][last + 1] - edge)


def window_mean(time, value, start, stop):
    """Mean of a piecewise-linear waveform over [start, stop]."""
    time, value = _checked(time, value)
    if not start < stop or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError("the waveform does not cover the window")
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(_interpolate(time, value, grid), grid) / (stop - start))


# STEP CHARGE

def step_charges(time, current, edges, period):
    """Charge and centroid of the current in each window [edge, edge + period).

    Returns (charges, centroids), the centroid measured from its own edge. The piecewise-linear
    current is integrated exactly on its own time points. A uniform resampling would weigh each
    plate's short current pulse by where it falls between the samples, which differs from line
    to line once every line has its own launch delay.
    """
    time, current = _checked(time, current)
    keep = np.append(np.diff(time) > 0, True)
    time, current = time[keep], current[keep]
    charges, centroids = [], []
    for edge in edges:
        stop = edge + period
        if edge < time[0] or stop > time[-1] * (1 + 1e-12):
            raise MeasureError(f"the window at {edge} s lies outside the waveform")
        points, levels, width = _window(time, current, edge, stop)
        points = points - edge
        left, right = levels[:-1], levels[1:]
        charge = np.sum(width * (left + right) / 2)
        # the first moment of each linear segment, exactly
        moment = np.sum(width * (left * points[:-1] + (left * width + (right - left) * points[:-1]) / 2
                                 + (right - left) * width / 3))
        charges.append(charge)
        centroids.append(moment / charge if charge != 0 else float("nan"))
    return np.array(charges), np.array(centroids)


def step_areas(time, value, edges, period, quiet=1e-9, level=None):
    """Area of the value in each window [edge, edge + period), less its level `quiet` before the
    edge, or less a fixed `level` where one is given."""
    time, value = _checked(time, value)
    areas = []
    for edge in edges:
        if edge - quiet < time[0] or edge + period > time[-1] * (1 + 1e-12):
            raise MeasureError(f"the window at {edge} s lies outside the waveform")
        grid = np.linspace(edge, edge + period, 4001)
        base = _interpolate(time, value, np.array([edge - quiet]))[0] if level is None else level
        areas.append(np.trapezoid(_interpolate(time, value, grid) - base, grid))
    return np.array(areas)


# STEP COMPRESSION

def compression_fit(sizes, areas, unit_charges, bank_charges):
    """Fit of each step's output area to G (q_units + b q_bank) (1 - k n^2), n its size in LSB.

    q_units is the step's charge from MSB units and q_bank from the LSB side (bank and trim), both
    into a held node. b is the LSB side's charge as the TIA receives it against the units', and k
    the first stage's compression. The area is linear in G, G b and G k (the product b k is
    dropped). Returns (k, b, residual), the residual being each area against the fit, relative.
    """
    sizes, areas, units, bank = (np.asarray(values, dtype=float) for values in (sizes, areas, unit_charges, bank_charges))
    if sizes.ndim != 1 or not sizes.shape == areas.shape == units.shape == bank.shape or sizes.size < 4:
        raise MeasureError("expected four or more steps, each with its size, area and two charges")
    if not all(np.all(np.isfinite(values)) for values in (sizes, areas, units, bank)) or np.any(sizes <= 0):
        raise MeasureError("a step's size, area or charge is not a finite value")
    total = units + bank
    columns = np.column_stack((units, bank, -sizes**2 * total))
    # each column scaled to one before the solve: unscaled, the compression column is 1e4 times
    # the others and the fit lost digits with the order of the steps
    scale = np.abs(columns).max(axis=0).clip(min=1e-300)
    if np.linalg.matrix_rank(columns / scale) < 3:
        raise MeasureError("the steps do not separate the units, the LSB side and the compression")
    gain, gain_bank, gain_k = np.linalg.lstsq(columns / scale, areas, rcond=None)[0] / scale
    k, b = gain_k / gain, gain_bank / gain
    predicted = gain * (units + b * bank) * (1 - k * sizes**2)
    return float(k), float(b), areas / predicted - 1


# TRIM

TRIM_SEQUENCE = [code for level in range(1, 32) for code in (32 * level - 1, 32 * level)]


def transition_errors(steps):
    """Errors of the 31 MSB transitions in mean LSBs, from the steps of the trim sequence.

    `steps` holds the response to each step of 31, 32, 63, 64, ... 991, 992. Steps 0, 2, 4 ...
    are the MSB transitions (31 -> 32 first), steps 1, 3 ... the LSB bank's 31 LSB.
    """
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (len(TRIM_SEQUENCE) - 1,) or not np.all(np.isfinite(steps)):
        raise MeasureError(f"expected {len(TRIM_SEQUENCE) - 1} finite steps")
    transitions = steps[0::2]
    bank = steps[1::2]
    lsb = np.mean(bank) / 31.0
    if lsb == 0:
        raise MeasureError("the LSB bank gives no step")
    return transitions / lsb - 1.0


def trim_words(errors, low=0, high=63, centre=32):
    """Words for levels 1..31: the mean error is taken out, then the rest accumulated."""
    errors = np.asarray(errors, dtype=float)
    if errors.shape != (31,) or not np.all(np.isfinite(errors)):
        raise MeasureError("expected 31 finite transition errors")
    running = np.cumsum(errors - np.mean(errors))
    words = centre - np.round(8.0 * running)
    return np.clip(words, low, high).astype(int)


def transition_dnl(steps):
    """DNL of each MSB transition against the mean LSB over codes 31 to 992."""
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (len(TRIM_SEQUENCE) - 1,) or not np.all(np.isfinite(steps)):
        raise MeasureError(f"expected {len(TRIM_SEQUENCE) - 1} finite steps")
    lsb = np.sum(steps) / (TRIM_SEQUENCE[-1] - TRIM_SEQUENCE[0])
    if lsb == 0:
        raise MeasureError("the steps add up to zero")
    return steps[0::2] / lsb - 1.0


def level_inl(units):
    """INL at thermometer levels 0 to 31 in LSBs (a unit's mean is 32), end points at zero."""
    units = np.asarray(units, dtype=float)
    if units.shape != (31,) or not np.all(np.isfinite(units)):
        raise MeasureError("expected 31 finite unit sizes")
    mean = np.mean(units)
    if mean == 0:
        raise MeasureError("the units add up to zero")
    return np.concatenate(([0.0], np.cumsum(units - mean))) * 32 / mean


def write_hex(path, words):
    words = [int(word) for word in words]
    if len(words) != 31 or any(not 0 <= word <= 63 for word in words):
        raise MeasureError("expected 31 six-bit words")
    with open(path, "w") as handle:
        handle.writelines(f"{word:02x}\n" for word in words)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to judge")
    return float(values[np.argmax(np.abs(values))])
