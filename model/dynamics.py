"""The buffer's output dynamics exactly as kumux_model.sv steps them, in SI units."""

import math

import numpy as np

# the model's default update interval
STEP = 0.02e-9


def transition(frequency, damping, step):
    """Exact transition of (error, rate of change) of the pole pair over one step."""
    alpha = damping * frequency
    decay = math.exp(-alpha * step)
    if damping < 1:
        beta = frequency * math.sqrt(1 - damping * damping)
        even, odd = math.cos(beta * step), math.sin(beta * step) / beta
    elif damping > 1:
        beta = frequency * math.sqrt(damping * damping - 1)
        even, odd = math.cosh(beta * step), math.sinh(beta * step) / beta
    else:
        even, odd = 1.0, step
    return (decay * (even + alpha * odd), decay * odd,
            -decay * frequency * frequency * odd, decay * (even - alpha * odd))


def response(initial, target, frequency, damping, slew_rise, slew_fall, duration, step=STEP):
    """Times and levels of an output that starts at rest at initial and heads for target.

    While the pole pair would move faster than the slew rate allows, the output
    moves at the slew rate instead.
    """
    ee, eu, ue, uu = transition(frequency, damping, step)
    count = int(round(duration / step)) + 1
    levels = np.empty(count)
    level, velocity = initial, 0.0
    for k in range(count):
        levels[k] = level
        error = level - target
        next_error = ee * error + eu * velocity
        next_velocity = ue * error + uu * velocity
        if next_velocity > slew_rise or next_velocity < -slew_fall:
            velocity = min(max(next_velocity, -slew_fall), slew_rise)
            level += velocity * step
        else:
            velocity = next_velocity
            level = target + next_error
    return np.arange(count) * step, levels
