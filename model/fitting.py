"""Fits of the model's parameters to block waveforms, in SI units."""

import numpy as np
from scipy.optimize import least_squares

from measure import waveform
from model import dynamics


class FitError(Exception):
    pass


def polynomial(x, y, center, order, tolerance):
    """Coefficients, lowest first, of y against x - center, and the largest residual.

    Fails when the residual exceeds tolerance, because a curve that order cannot
    follow means a broken sweep rather than a circuit to be modelled.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size <= order + 1 or not np.all(np.isfinite(y)):
        raise FitError(f"{x.size} points cannot fix a polynomial of order {order}")
    coefficients = np.polynomial.polynomial.polyfit(x - center, y, order)
    residual = float(np.max(np.abs(np.polynomial.polynomial.polyval(x - center, coefficients) - y)))
    if residual > tolerance:
        raise FitError(f"order {order} leaves {residual * 1e6:.3g} uV, over {tolerance * 1e6:.3g} uV")
    return coefficients, residual


def chord_deviation(x, y):
    """Largest distance of a curve from its chord, as a fraction of its span."""
    return waveform.endpoint_inl_percent(x, y) / 100


def pedestal(levels, held, reference):
    """Pedestal at the reference level, its slope, and the largest residual of that line."""
    levels = np.asarray(levels, dtype=float)
    offset = np.asarray(held, dtype=float) - levels
    if levels.size < 3:
        raise FitError("a pedestal line needs three levels or more")
    slope, intercept = np.polyfit(levels - reference, offset, 1)
    residual = float(np.max(np.abs(intercept + slope * (levels - reference) - offset)))
    return float(intercept), float(slope), residual


def slew_rate(t, y, start, stop):
    """Mean slope between 20 % and 80 % of a large step that starts at start."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    initial = waveform.sample(t, y, start)[0]
    final = waveform.sample(t, y, stop)[0]
    swing = final - initial
    if abs(swing) < 0.05:
        raise FitError(f"the large step swings only {swing * 1e3:.3g} mV")
    window = (t >= start) & (t <= stop)
    share = (y[window] - initial) / swing
    times = []
    for level in (0.2, 0.8):
        crossings = waveform.crossings(t[window], share, level, "rise")
        if crossings.size == 0:
            raise FitError(f"the large step never reaches {level * 100:.0f} % of its swing")
        times.append(crossings[0])
    if times[1] <= times[0]:
        raise FitError("the large step reaches 80 % before 20 %")
    return 0.6 * abs(swing) / (times[1] - times[0])


def pole_pair_error(x, frequency, damping):
    """Remaining share of a unit step of a pole pair, x seconds after the step."""
    x = np.asarray(x, dtype=float)
    alpha = damping * frequency
    if abs(damping - 1) < 1e-9:
        return (1 + frequency * x) * np.exp(-frequency * x)
    if damping < 1:
        beta = frequency * np.sqrt(1 - damping * damping)
        return np.exp(-alpha * x) * (np.cos(beta * x) + alpha / beta * np.sin(beta * x))
    beta = frequency * np.sqrt(damping * damping - 1)
    # written with decaying exponentials only, so large x cannot overflow
    fast, slow = alpha + beta, alpha - beta
    return (fast * np.exp(-slow * x) - slow * np.exp(-fast * x)) / (2 * beta)


def pole_pair(steps, window):
    """Natural frequency and damping fitted to small steps.

    steps is a list of (t, y, start, stop): each waveform is normalised to the
    share of its step still to go, and all are fitted together over window
    seconds after their starts.
    """
    times, shares = [], []
    for t, y, start, stop in steps:
        t = np.asarray(t, dtype=float)
        y = np.asarray(y, dtype=float)
        initial = waveform.sample(t, y, start)[0]
        final = waveform.sample(t, y, stop)[0]
        if abs(final - initial) < 1e-3:
            raise FitError(f"the small step moves only {(final - initial) * 1e3:.3g} mV")
        inside = (t >= start) & (t <= start + window)
        times.append(t[inside] - start)
        shares.append((y[inside] - final) / (initial - final))
    x = np.concatenate(times)
    share = np.concatenate(shares)
    guess_tau = x[np.argmax(share < np.exp(-1))] if np.any(share < np.exp(-1)) else window / 5
    if guess_tau <= 0:
        raise FitError("the small step has no time constant")

    def residual(p):
        return pole_pair_error(x, p[0] / guess_tau, p[1]) - share

    result = least_squares(residual, [1.5, 1.3], bounds=([0.05, 0.2], [20.0, 5.0]))
    worst = float(np.max(np.abs(result.fun)))
    if not result.success or worst > 0.1:
        raise FitError(f"the pole pair does not follow the small step ({result.message}, "
                       f"worst {worst * 100:.3g} % of the step)")
    return result.x[0] / guess_tau, result.x[1], worst


def step_record(t, y, start, stop, window):
    """A step's waveform from start over window seconds, with its initial and final levels."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    inside = (t >= start) & (t <= start + window)
    return (t[inside] - start, y[inside], waveform.sample(t, y, start)[0],
            waveform.sample(t, y, stop)[0])


def buffer_dynamics(large, small, guess):
    """Slew rates and pole pair fitted together to the large and small steps of the buffer.

    Each step is a step_record, and each large step's direction picks the slew rate
    that it fits. guess is (slew_rise, slew_fall, frequency, damping), the start of
    the search. The fit weighs every step by its own size.
    """
    records = list(large) + list(small)
    if not large or not small:
        raise FitError("the buffer fit needs large and small steps")
    if any(abs(final - initial) < 1e-3 for _, _, initial, final in records):
        raise FitError("a step of the buffer moves less than 1 mV")
    duration = max(x[-1] for x, _, _, _ in records)
    scale = np.array(guess, dtype=float)
    if not np.all(scale > 0):
        raise FitError(f"the first estimate {guess} is not positive")

    def residual(p):
        slew_rise, slew_fall, frequency, damping = p * scale
        parts = []
        for x, y, initial, final in records:
            times, levels = dynamics.response(initial, final, frequency, damping, slew_rise,
                                              slew_fall, duration)
            parts.append((np.interp(x, times, levels) - y) / abs(final - initial))
        return np.concatenate(parts)

    result = least_squares(residual, np.ones(4), bounds=(0.25, 4.0))
    worst = float(np.max(np.abs(result.fun)))
    if not result.success or worst > 0.1:
        raise FitError(f"the buffer dynamics do not follow the steps ({result.message}, "
                       f"worst {worst * 100:.3g} % of a step)")
    if np.any(result.active_mask):
        raise FitError("the buffer fit stopped at a bound, a factor of 4 from its first estimate")
    slew_rise, slew_fall, frequency, damping = result.x * scale
    return slew_rise, slew_fall, frequency, damping, worst


def settled_after(t, y, start, stop, band):
    """Time from start until y stays within band of its value at stop."""
    final = waveform.sample(t, y, stop)[0]
    try:
        return waveform.settling_time(t, y, start, final, band, stop)
    except waveform.MeasureError as error:
        raise FitError(str(error)) from error
