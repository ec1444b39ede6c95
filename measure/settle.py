"""Settle bench: time to the last exit of the 2 mV band after a select edge, and the
make-before-break overlap of sel1 and sel2."""

import numpy as np

from measure import readout, waveform

BAND = 2e-3
FINAL_MARGIN = 5e-9


def figures(plot):
    t = plot["time"]
    diff = readout.differential(plot)
    valid = readout.logic_edges(plot, "v(valid)")
    if len(valid) < 1:
        raise waveform.MeasureError("the frame never started")
    times = []
    for slot in (1, 2):
        edges = readout.logic_edges(plot, f"v(xdut.sel{slot})")
        edges = edges[edges > valid[0]]
        if edges.size == 0:
            raise waveform.MeasureError(f"sel{slot} never rose in the frame")
        start = edges[0]
        ends = readout.logic_edges(plot, f"v(xdut.sel{slot})", "fall")
        ends = ends[ends > start]
        stop = (ends[0] if ends.size else t[-1]) - FINAL_MARGIN
        final = waveform.sample(t, diff, stop)[0]
        times.append(waveform.settling_time(t, diff, start, final, BAND, stop))
    return {"settle_ns": max(times) * 1e9, "settle_fall_ns": times[0] * 1e9,
            "settle_rise_ns": times[1] * 1e9, "overlap_ns": overlap(plot, valid[0]) * 1e9}


def overlap(plot, frame_start):
    """Time that sel1 and sel2 are both on at their handover, negative for a gap."""
    rises = readout.logic_edges(plot, "v(xdut.sel2)")
    rises = rises[rises > frame_start]
    if rises.size == 0:
        raise waveform.MeasureError("sel2 never rose in the frame")
    falls = readout.logic_edges(plot, "v(xdut.sel1)", "fall")
    falls = falls[falls > frame_start]
    if falls.size == 0:
        raise waveform.MeasureError("sel1 never fell in the frame")
    return falls[0] - rises[0]


if __name__ == "__main__":
    readout.main(figures, "settle.raw")
