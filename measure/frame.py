"""Frame bench: read error against a settled re-read, the wake frame against the awake one,
active power, gain, and the make-before-break overlap of the sequencer's selects."""

import numpy as np

from measure import readout, waveform

STEP = 0.4
SETTLED_DELAY = 65e-9
# a select's fall belongs to the next select's rise when it lies within this of it
HANDOVER_WINDOW = 20e-9


def reads(plot, delay):
    """Read error of the awake frame against the settled re-read, the wake frame against the
    awake one, and gain, with the frames read at the given delay into each slot."""
    first = readout.read_frame(plot, 0, delay)
    fast = readout.read_frame(plot, 1, delay)
    settled = readout.read_frame(plot, 2, SETTLED_DELAY)
    high = np.arange(readout.SLOTS) % 2 == 0
    error = waveform.read_error(fast, settled, high, STEP)
    gain = (settled[high].mean() - settled[~high].mean()) / STEP
    return {"read_error_mv": error * 1e3, "gain": gain,
            "wake_frame_error_mv": float(np.max(np.abs(first - fast))) * 1e3}


def awake_power(plot):
    """Mean power over the second busy pulse, the awake frame."""
    busy_rise = readout.logic_edges(plot, "v(busy)", "rise")
    busy_fall = readout.logic_edges(plot, "v(busy)", "fall")
    if len(busy_rise) < 2 or len(busy_fall) < 2:
        raise waveform.MeasureError("the awake frame has no complete busy pulse")
    return readout.average_power(plot, busy_rise[1], busy_fall[1])


def figures(plot):
    return {**reads(plot, readout.SAMPLE_DELAY), "active_mw": awake_power(plot) * 1e3,
            "overlap_ns": overlap(plot) * 1e9}


def overlap(plot):
    """Least time that two consecutive selects are both on at a handover, over every handover
    of every frame; negative for a gap."""
    least = None
    for k in range(readout.SLOTS - 1):
        rises = readout.logic_edges(plot, f"v(xdut.sel{k + 1})")
        falls = readout.logic_edges(plot, f"v(xdut.sel{k})", "fall")
        if rises.size == 0:
            raise waveform.MeasureError(f"sel{k + 1} never rose")
        for rise in rises:
            near = falls[np.abs(falls - rise) < HANDOVER_WINDOW]
            if near.size != 1:
                raise waveform.MeasureError(f"sel{k} has {near.size} falls at the rise of sel{k + 1} "
                                            f"at {rise * 1e9:.1f} ns")
            least = near[0] - rise if least is None else min(least, near[0] - rise)
    return least


if __name__ == "__main__":
    readout.main(figures, "frame.raw")
