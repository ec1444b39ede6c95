"""Wake bench: trigger to the first sample settled within 2 mV of an awake read.

The wake frame's slot 0 is compared with slot 0 of the awake frame of the same
inputs that follows it in the first run (buses started at vss). The second run
(buses started at vdd) stops after slot 0 and is held to the same awake read.
The first sample, taken 35 ns into slot 0 as the ADC takes it, must itself lie
within 2 mV of the awake read; otherwise the bench fails however early the
output settles to some other level.
"""

from measure import readout, waveform

BAND = 2e-3
RUNS = ("wake_low.raw", "wake_high.raw")


def awake_read(plot):
    """out_sig - out_ref 35 ns into slot 0 of the awake frame, the second frame of the record."""
    valid = readout.logic_edges(plot, "v(valid)")
    if valid.size < 2:
        raise waveform.MeasureError("the record lacks the awake frame")
    return waveform.sample(plot["time"], readout.differential(plot), valid[1] + readout.SAMPLE_DELAY)[0]


def first_sample(plot, awake):
    """Wake time and first-sample error of the wake frame, against the awake read."""
    t = plot["time"]
    diff = readout.differential(plot)
    trig = readout.logic_edges(plot, "v(trig)")
    valid = readout.logic_edges(plot, "v(valid)")
    if trig.size == 0 or valid.size == 0:
        raise waveform.MeasureError("the record lacks the trigger or the wake frame")
    slot1 = readout.logic_edges(plot, readout.select(plot, 1))
    slot1 = slot1[slot1 > valid[0]]
    if slot1.size == 0:
        raise waveform.MeasureError("slot 0 of the wake frame never ended")

    first = waveform.sample(t, diff, valid[0] + readout.SAMPLE_DELAY)[0]
    if abs(first - awake) > BAND:
        raise waveform.MeasureError(
            f"first sample {(first - awake) * 1e3:.3g} mV from the awake read of slot 0")
    wake = waveform.settling_time(t, diff, trig[0], awake, BAND, slot1[0])
    return wake, abs(first - awake)


def figures(low, high):
    awake = awake_read(low)
    results = [first_sample(plot, awake) for plot in (low, high)]
    return {"wake_ns": max(wake for wake, _ in results) * 1e9,
            "first_sample_error_mv": max(error for _, error in results) * 1e3}


if __name__ == "__main__":
    readout.main(figures, *RUNS)
