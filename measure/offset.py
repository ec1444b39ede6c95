"""Offset bench: channel-to-channel spread of out_sig - out_ref, and both buffers' Iq."""

import numpy as np

from measure import readout, waveform

IQ_WINDOW = 10e-9
OUTPUT_DEVICE = "i(@m.xdut.xcore.{}.xmn.msky130_fd_pr__nfet_01v8[id])"


def quiescent_current(plot, buffer, stop):
    """Mean output NMOS current over the end of the lead-in, when the output is still."""
    t = plot["time"]
    window = (t >= stop - IQ_WINDOW) & (t <= stop)
    if window.sum() < 2:
        raise waveform.MeasureError("Iq window holds fewer than two points")
    return float(np.abs(plot[OUTPUT_DEVICE.format(buffer)][window]).mean())


def figures(plot):
    read = readout.read_frame(plot, 1)
    slot0 = readout.slot_starts(plot, 1)[0]
    return {"sigma_mv": waveform.spread(read) * 1e3,
            "mean_mv": float(np.mean(read)) * 1e3,
            "iq_sig_ma": quiescent_current(plot, "xsig", slot0) * 1e3,
            "iq_ref_ma": quiescent_current(plot, "xref", slot0) * 1e3}


if __name__ == "__main__":
    readout.main(figures, "offset.raw")
