"""Feedthrough bench: change of a held channel's read for a 0.4 V input step during the hold."""

import numpy as np

from measure import readout, waveform

STEP = 0.4


def slot15(plot):
    edges = readout.logic_edges(plot, "v(xdut.sel15)")
    if edges.size == 0:
        raise waveform.MeasureError("sel15 never rose")
    return waveform.sample(plot["time"], readout.differential(plot),
                           edges[0] + readout.SAMPLE_DELAY)[0]


def figures(quiet, stepped):
    change = abs(slot15(stepped) - slot15(quiet))
    # below a microvolt the difference is the simulator's tolerance, so the figure
    # is then an upper bound taken at 1 uV
    bounded = max(change, 1e-6)
    return {"hold_ft_db": 20 * np.log10(bounded / STEP), "ft_change_uv": change * 1e6}


if __name__ == "__main__":
    readout.main(figures, "quiet.raw", "stepped.raw")
