"""INL bench: evenly spaced frame against the line through its end points."""

import numpy as np

from measure import readout, waveform


def figures(plot):
    inputs = 0.9 + 0.4 * np.arange(readout.SLOTS) / (readout.SLOTS - 1)
    read = readout.read_frame(plot, 1)
    return {"inl_pct": waveform.endpoint_inl_percent(inputs, read),
            "span_mv": (read.max() - read.min()) * 1e3}


if __name__ == "__main__":
    readout.main(figures, "inl.raw")
