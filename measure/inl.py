"""INL bench: evenly spaced frame against the line through its end points.

The frame read is the first one after a wake, which carries the wake frame's own
level-dependent error as well, so the figure is no better than an awake frame's.
"""

import numpy as np

from measure import readout, waveform


def figures(plot):
    inputs = 0.9 + 0.4 * np.arange(readout.SLOTS) / (readout.SLOTS - 1)
    read = readout.read_frame(plot, 0)
    return {"inl_pct": waveform.endpoint_inl_percent(inputs, read),
            "span_mv": (read.max() - read.min()) * 1e3}


if __name__ == "__main__":
    readout.main(figures, "inl.raw")
