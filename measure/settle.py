"""Settle bench: time to the last exit of the 2 mV band after a select edge, for the falling
step into slot 1 and the rising step into slot 2."""

from measure import readout, waveform

BAND = 2e-3
FINAL_MARGIN = 5e-9


def figures(plot):
    t = plot["time"]
    diff = readout.differential(plot)
    # a record that marks its frame with valid (the model bench's steps) is read from there on
    start_of_frame = 0.0
    if "v(valid)" in plot:
        valid = readout.logic_edges(plot, "v(valid)")
        if valid.size == 0:
            raise waveform.MeasureError("the frame never started")
        start_of_frame = valid[0]
    times = []
    for slot in (1, 2):
        vector = readout.select(plot, slot)
        edges = readout.logic_edges(plot, vector)
        edges = edges[edges > start_of_frame]
        if edges.size == 0:
            raise waveform.MeasureError(f"sel{slot} never rose")
        start = edges[0]
        ends = readout.logic_edges(plot, vector, "fall")
        ends = ends[ends > start]
        stop = (ends[0] if ends.size else t[-1]) - FINAL_MARGIN
        final = waveform.sample(t, diff, stop)[0]
        times.append(waveform.settling_time(t, diff, start, final, BAND, stop))
    return {"settle_ns": max(times) * 1e9, "settle_fall_ns": times[0] * 1e9,
            "settle_rise_ns": times[1] * 1e9}


if __name__ == "__main__":
    readout.main(figures, "settle.raw")
