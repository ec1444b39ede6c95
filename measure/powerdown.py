"""Powerdown bench: supply current asleep with a 20 MHz clock and with a 40 MHz clock and fast
high, and proof that the trigger still wakes the circuit."""

import numpy as np

from measure import readout, waveform

WINDOW = 1e-6


def mean_current(plot, stop):
    """Supply current drawn from vdda and vddd over the window that ends at stop."""
    t = plot["time"]
    window = (t >= stop - WINDOW) & (t <= stop)
    if window.sum() < 2:
        raise waveform.MeasureError("current window holds fewer than two points")
    current = -(plot["i(vdda)"] + plot["i(vddd)"])
    return float(np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0]))


def figures(plot):
    trig = readout.logic_edges(plot, "v(trig)")
    if trig.size == 0:
        raise waveform.MeasureError("the closing trigger is missing")
    fast = readout.logic_edges(plot, "v(fast)")
    if fast.size != 1 or fast[0] > trig[-1] - WINDOW:
        raise waveform.MeasureError("fast does not rise once, a microsecond or more before the trigger")
    wake = readout.logic_edges(plot, "v(wake)")
    if wake.size == 0:
        raise waveform.MeasureError("the trigger did not wake the circuit")
    if wake[0] < trig[-1]:
        raise waveform.MeasureError("the circuit woke before the trigger")
    return {"ipd_ua": mean_current(plot, fast[0]) * 1e6,
            "ipd_fast_ua": mean_current(plot, trig[-1]) * 1e6}


if __name__ == "__main__":
    readout.main(figures, "powerdown.raw")
