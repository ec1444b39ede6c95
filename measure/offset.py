"""Offset bench: channel-to-channel spread of out_sig - out_ref, every input at one level."""

import numpy as np

from measure import readout, waveform

SLOT = 50e-9

# the deck's select edges may drift this far from the 50 ns grid
GRID_TOLERANCE = 0.1e-9


def slot_starts(plot):
    """Slot starts from the deck's select nodes, which are driven by sources.

    Slot k starts where sel k rises, except slot 0: sel0 rises with sel_ref one
    lead-in slot early, as in the sequencer, so slot 0 starts one slot after it.
    """
    level = 0.5 * readout.supply("vddd")
    rises = []
    for k in range(readout.SLOTS):
        edges = waveform.crossings(plot["time"], plot[f"v(sel{k})"], level, "rise")
        if edges.size != 1:
            raise waveform.MeasureError(f"sel{k} rose {edges.size} times, once expected")
        rises.append(edges[0])
    starts = np.array(rises)
    starts[0] += SLOT
    steps = np.diff(starts)
    if np.abs(steps - SLOT).max() > GRID_TOLERANCE:
        raise waveform.MeasureError(
            f"slots of {steps.min() * 1e9:.3f} to {steps.max() * 1e9:.3f} ns, not 50 ns")
    return starts


def figures(plot):
    at = slot_starts(plot) + readout.SAMPLE_DELAY
    reads = waveform.sample(plot["time"], readout.differential(plot), at)
    return {"sigma_mv": waveform.spread(reads) * 1e3,
            "mean_mv": float(np.mean(reads)) * 1e3}


if __name__ == "__main__":
    readout.main(figures, "offset.raw")
