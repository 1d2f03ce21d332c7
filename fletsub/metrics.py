"""Static measurements of the channel: code error after an endpoint fit, gain, clipping, power."""
import numpy as np

BITS = 7
FULL_SCALE = 1.0
LSB = FULL_SCALE / 2**BITS
TOP = 2**BITS - 1


def _vectors(x, codes):
    x = np.asarray(x, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if x.ndim != 1 or codes.ndim != 1 or len(x) != len(codes):
        raise ValueError("inputs and codes must be vectors of one length")
    if len(x) < 2:
        raise ValueError("at least two samples are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(codes))):
        raise ValueError("a sample is not a number")
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > TOP):
        raise ValueError(f"codes must be integers in 0..{TOP}")
    return x, codes


def ideal_codes(x):
    """Codes of an ideal converter for differential inputs in volts."""
    x = np.asarray(x, dtype=float)
    return np.clip(np.floor((x + FULL_SCALE / 2) / LSB), 0, TOP).astype(int)


def endpoint_fit(x, codes, low=1, high=TOP - 1):
    """Line through the lowest and highest input whose codes lie in low..high.

    Returns (slope in codes per volt, intercept, first, last), where first and
    last index the two end samples.
    """
    x, codes = _vectors(x, codes)
    inside = np.flatnonzero((codes >= low) & (codes <= high))
    if len(inside) < 2:
        raise ValueError("fewer than two samples lie inside the fit range")
    first = inside[np.argmin(x[inside])]
    last = inside[np.argmax(x[inside])]
    if x[last] == x[first]:
        raise ValueError("the end samples of the fit have one input")
    slope = (codes[last] - codes[first]) / (x[last] - x[first])
    return slope, codes[first] - slope * x[first], first, last


def code_errors(x, codes):
    """Code minus the endpoint line, for every sample between the fit's ends."""
    x, codes = _vectors(x, codes)
    slope, intercept, first, last = endpoint_fit(x, codes)
    within = (x >= x[first]) & (x <= x[last])
    return codes[within] - (slope * x[within] + intercept)


def max_code_error(x, codes):
    return float(np.max(np.abs(code_errors(x, codes))))


def fitted_gain(x, codes):
    """Endpoint slope in LSB per ideal LSB (1 for a converter with no gain error)."""
    slope, _, _, _ = endpoint_fit(x, codes)
    return float(slope * LSB)


def clipped_samples(x, codes):
    """Samples at code 0 or the top code whose ideal code lies strictly inside."""
    x, codes = _vectors(x, codes)
    ideal = ideal_codes(x)
    rails = (codes == 0) | (codes == TOP)
    return int(np.count_nonzero(rails & (ideal > 0) & (ideal < TOP)))


def mean_power(time, volts, amps, start, stop):
    """Mean power that the sources deliver between start and stop.

    volts and amps have one column a source; amps follow SPICE's sign (a
    source that delivers power carries a negative current).
    """
    time = np.asarray(time, dtype=float)
    volts = np.atleast_2d(np.asarray(volts, dtype=float).T).T
    amps = np.atleast_2d(np.asarray(amps, dtype=float).T).T
    if time.ndim != 1 or volts.shape != amps.shape or volts.shape[0] != len(time):
        raise ValueError("time, voltages and currents do not line up")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps)) and np.all(np.isfinite(time))):
        raise ValueError("a sample is not a number")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the power window lies outside the record")
    power = -np.sum(volts * amps, axis=1)
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, power)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))
