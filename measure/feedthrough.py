"""Feedthrough bench: a held channel whose input steps 0.4 V during the hold, against its twin.

Channels 1 and 2 hold the same level and follow slots at the same level, so
without feedthrough their reads differ only by the simulator's tolerance.
"""

import numpy as np

from measure import readout, waveform

STEP = 0.4


def slot_read(plot, slot):
    edges = readout.logic_edges(plot, f"v(xdut.sel{slot})")
    if edges.size == 0:
        raise waveform.MeasureError(f"sel{slot} never rose")
    return waveform.sample(plot["time"], readout.differential(plot),
                           edges[0] + readout.SAMPLE_DELAY)[0]


def figures(plot):
    change = abs(slot_read(plot, 1) - slot_read(plot, 2))
    # below a microvolt the difference is the simulator's tolerance, so the figure
    # is then an upper bound taken at 1 uV
    bounded = max(change, 1e-6)
    return {"hold_ft_db": 20 * np.log10(bounded / STEP), "ft_change_uv": change * 1e6}


if __name__ == "__main__":
    readout.main(figures, "feedthrough.raw")
