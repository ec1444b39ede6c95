"""Settle bench: time to the last exit of the 2 mV band after a select edge, for the falling
step into slot 1 and the rising step into slot 2."""

from measure import readout, waveform

BAND = 2e-3
FINAL_MARGIN = 5e-9


def figures(plot):
    t = plot["time"]
    diff = readout.differential(plot)
    times = []
    for slot in (1, 2):
        edges = readout.logic_edges(plot, f"v(sel{slot})")
        if edges.size == 0:
            raise waveform.MeasureError(f"sel{slot} never rose")
        start = edges[0]
        ends = readout.logic_edges(plot, f"v(sel{slot})", "fall")
        ends = ends[ends > start]
        stop = (ends[0] if ends.size else t[-1]) - FINAL_MARGIN
        final = waveform.sample(t, diff, stop)[0]
        times.append(waveform.settling_time(t, diff, start, final, BAND, stop))
    return {"settle_ns": max(times) * 1e9, "settle_fall_ns": times[0] * 1e9,
            "settle_rise_ns": times[1] * 1e9}


if __name__ == "__main__":
    readout.main(figures, "settle.raw")
