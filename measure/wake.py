"""Wake bench: trigger to the first sample settled within 2 mV, from either bus rail.

The first sample, taken 35 ns into slot 0 as the ADC takes it, must itself lie
within 2 mV of the settled read of the same channel; otherwise the bench fails
however early the output later settles.
"""

from measure import readout, waveform

BAND = 2e-3
RUNS = ("wake_low.raw", "wake_high.raw")


def one_run(plot):
    t = plot["time"]
    diff = readout.differential(plot)
    trig = readout.logic_edges(plot, "v(trig)")
    valid = readout.logic_edges(plot, "v(valid)")
    if trig.size == 0 or valid.size == 0:
        raise waveform.MeasureError("no trigger or slot 0 in the record")
    final = diff[-1]
    first = waveform.sample(t, diff, valid[0] + readout.SAMPLE_DELAY)[0]
    wake = waveform.settling_time(t, diff, trig[0], final, BAND)
    return wake, abs(first - final)


def figures(*plots):
    results = [one_run(plot) for plot in plots]
    first_error = max(error for _, error in results)
    if first_error > BAND:
        raise waveform.MeasureError(
            f"first sample {first_error * 1e3:.3g} mV from the settled read of slot 0")
    return {"wake_ns": max(wake for wake, _ in results) * 1e9,
            "first_sample_error_mv": first_error * 1e3}


if __name__ == "__main__":
    readout.main(figures, *RUNS)
