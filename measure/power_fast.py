"""Whole circuit at 40 MHz: active power over the awake frame, the wake frame against the awake
one, and the make-before-break overlap of the sequencer's selects."""

import numpy as np

from measure import frame, readout


def figures(plot):
    first = readout.read_frame(plot, 0, readout.FAST_SAMPLE_DELAY)
    awake = readout.read_frame(plot, 1, readout.FAST_SAMPLE_DELAY)
    return {"active_mw": frame.awake_power(plot) * 1e3,
            "wake_frame_error_mv": float(np.max(np.abs(first - awake))) * 1e3,
            "overlap_ns": frame.overlap(plot) * 1e9}


if __name__ == "__main__":
    readout.main(figures, "power_fast.raw")
