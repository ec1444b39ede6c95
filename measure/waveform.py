"""Time-domain figures of the readout: samples, settling, linearity, spread."""

import numpy as np


class MeasureError(Exception):
    pass


def crossings(t, y, level, edge="rise"):
    """Times at which y crosses level, interpolated, for edge rise, fall or both."""
    t = np.asarray(t, dtype=float)
    above = np.asarray(y, dtype=float) >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    elif edge != "both":
        raise ValueError(f"unknown edge {edge!r}")
    y = np.asarray(y, dtype=float)
    y0, y1 = y[index], y[index + 1]
    return t[index] + (level - y0) / (y1 - y0) * (t[index + 1] - t[index])


def sample(t, y, at):
    """Values of y at the given times, which must lie inside the record."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise MeasureError(f"sample time outside the record ({t[0]:.3g} to {t[-1]:.3g} s)")
    return np.interp(at, t, y)


def settling_time(t, y, start, final, band, stop=None):
    """Time from start to the last exit of the band final +- band, up to stop.

    Fails when the signal is still outside the band at stop, since the
    settling time is then unknown.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    stop = t[-1] if stop is None else stop
    window = (t >= start) & (t <= stop)
    if window.sum() < 2:
        raise MeasureError("settling window holds fewer than two points")
    tw, error = t[window], np.abs(y[window] - final)
    outside = error > band
    if outside[-1]:
        raise MeasureError(f"still {error[-1] * 1e3:.3g} mV from final at the end of the window")
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    e0, e1 = error[last], error[last + 1]
    exit_time = tw[last] + (e0 - band) / (e0 - e1) * (tw[last + 1] - tw[last])
    return exit_time - start


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return values[np.argmax(np.abs(values))]


def spread(values):
    """Sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("a spread needs two values or more")
    return float(np.std(values, ddof=1))


def endpoint_inl_percent(x, y):
    """Largest deviation of y from the line through its end points, in percent of the output span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    low, high = np.argmin(x), np.argmax(x)
    span = y[high] - y[low]
    if x[high] == x[low] or span == 0:
        raise MeasureError("end points do not span a range")
    line = y[low] + (x - x[low]) * span / (x[high] - x[low])
    return float(np.max(np.abs(y - line)) / abs(span) * 100)


def read_error(fast, settled, high, step):
    """Largest difference between a fast read and the settled re-read of the same slots.

    high marks the slots whose input is at the top of the range. The read is
    refused when a slot lies on the wrong side of the midpoint, or when the
    settled swing between neighbouring slots is under 0.8 of the input step.
    """
    fast = np.asarray(fast, dtype=float)
    settled = np.asarray(settled, dtype=float)
    high = np.asarray(high, dtype=bool)
    if not (fast.shape == settled.shape == high.shape) or fast.size < 2:
        raise MeasureError("fast read, settled read and pattern differ in length")
    if high.all() or not high.any():
        raise MeasureError("the pattern needs high and low slots")
    middle = (settled[high].mean() + settled[~high].mean()) / 2
    sign = 1 if settled[high].mean() > settled[~high].mean() else -1
    for name, read in (("fast", fast), ("settled", settled)):
        side = sign * (read - middle) > 0
        wrong = np.flatnonzero(side != high)
        if wrong.size:
            raise MeasureError(f"{name} read: slot {wrong[0]} on the wrong side of the midpoint")
    swing = np.abs(np.diff(settled))[high[1:] != high[:-1]]
    if swing.size == 0 or swing.min() < 0.8 * step:
        raise MeasureError(f"settled swing {swing.min():.3g} V is under 0.8 of the {step} V step")
    return float(np.max(np.abs(fast - settled)))
