"""Frame bench: read error against a settled re-read, the wake frame against the awake one,
active power and gain."""

import numpy as np

from measure import readout, waveform

STEP = 0.4
SETTLED_DELAY = 65e-9


def figures(plot):
    first = readout.read_frame(plot, 0)
    fast = readout.read_frame(plot, 1)
    settled = readout.read_frame(plot, 2, SETTLED_DELAY)
    high = np.arange(readout.SLOTS) % 2 == 0
    error = waveform.read_error(fast, settled, high, STEP)

    busy_rise = readout.logic_edges(plot, "v(busy)", "rise")
    busy_fall = readout.logic_edges(plot, "v(busy)", "fall")
    if len(busy_rise) < 2 or len(busy_fall) < 2:
        raise waveform.MeasureError("the 20 MHz frame has no complete busy pulse")
    power = readout.average_power(plot, busy_rise[1], busy_fall[1])

    gain = (settled[high].mean() - settled[~high].mean()) / STEP
    return {"read_error_mv": error * 1e3, "active_mw": power * 1e3, "gain": gain,
            "wake_frame_error_mv": float(np.max(np.abs(first - fast))) * 1e3}


if __name__ == "__main__":
    readout.main(figures, "frame.raw")
