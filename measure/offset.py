"""Offset benches: channel-to-channel spread of a differential read, every input at one level."""

import argparse

import numpy as np

from measure import readout, waveform

SLOT = 50e-9

# the deck's select edges may drift this far from the 50 ns grid
GRID_TOLERANCE = 0.1e-9

OUTPUTS = ("v(out_sig)", "v(out_ref)")
SENSE_BUSES = ("v(sense_sig)", "v(sense_ref)")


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


def figures(plot, pair=OUTPUTS):
    """Spread and mean of the pair's difference at each slot's read time."""
    signal, reference = pair
    at = slot_starts(plot) + readout.SAMPLE_DELAY
    reads = waveform.sample(plot["time"], plot[signal] - plot[reference], at)
    return {"sigma_mv": waveform.spread(reads) * 1e3,
            "mean_mv": float(np.mean(reads)) * 1e3}


def sense_figures(plot):
    return figures(plot, SENSE_BUSES)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sense", action="store_true",
                        help="read sense_sig - sense_ref from array_offset.raw")
    args = parser.parse_args(argv)
    if args.sense:
        readout.main(sense_figures, "array_offset.raw")
    else:
        readout.main(figures, "offset.raw")


if __name__ == "__main__":
    main()
