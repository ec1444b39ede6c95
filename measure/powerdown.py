"""Powerdown bench: supply current asleep, and proof that the trigger still wakes the circuit."""

import numpy as np

from measure import readout, waveform

WINDOW = 1e-6


def figures(plot):
    t = plot["time"]
    trig = readout.logic_edges(plot, "v(trig)")
    if trig.size == 0:
        raise waveform.MeasureError("the closing trigger is missing")
    wake = readout.logic_edges(plot, "v(wake)")
    if wake.size == 0:
        raise waveform.MeasureError("the trigger did not wake the circuit")
    if wake[0] < trig[-1]:
        raise waveform.MeasureError("the circuit woke before the trigger")
    window = (t >= trig[-1] - WINDOW) & (t <= trig[-1])
    if window.sum() < 2:
        raise waveform.MeasureError("current window holds fewer than two points")
    current = -(plot["i(vdda)"] + plot["i(vddd)"])
    mean = np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0])
    return {"ipd_ua": float(mean) * 1e6}


if __name__ == "__main__":
    readout.main(figures, "powerdown.raw")
