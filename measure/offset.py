"""Offset bench: channel-to-channel spread of out_sig - out_ref, every input at one level."""

import numpy as np

from measure import readout, waveform


def figures(plot):
    read = readout.read_frame(plot, 0)
    return {"sigma_mv": waveform.spread(read) * 1e3,
            "mean_mv": float(np.mean(read)) * 1e3}


if __name__ == "__main__":
    readout.main(figures, "offset.raw")
