"""Sleepmove bench: first-frame read of a channel whose input fell during sleep, against one that stayed."""

from measure import readout, waveform


def figures(plot):
    t = plot["time"]
    slot0 = readout.logic_edges(plot, "v(valid)")
    slot1 = readout.logic_edges(plot, "v(xdut.sel1)")
    if slot0.size == 0 or slot1.size == 0:
        raise waveform.MeasureError("slots 0 and 1 were not both read")
    moved, still = waveform.sample(t, readout.differential(plot),
                                   [slot0[0] + readout.SAMPLE_DELAY, slot1[0] + readout.SAMPLE_DELAY])
    return {"error_mv": abs(moved - still) * 1e3}


if __name__ == "__main__":
    readout.main(figures, "sleepmove.raw")
