import numpy as np
import pytest

from measure import raw, readout, wake, waveform

PERIOD = 50e-9
VDDD = 1.8


@pytest.fixture(autouse=True)
def supplies(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))


def pulse(t, start, stop):
    return np.where((t >= start) & (t < stop), VDDD, 0.0)


def frame_plot(slot0, levels, glitch=False):
    """One frame of slots from slot0, each output level settling with a 2 ns time constant."""
    t = np.arange(0, slot0 + 17 * PERIOD, 0.1e-9)
    data = {"time": t, "v(valid)": pulse(t, slot0, slot0 + 16 * PERIOD)}
    if glitch:
        data["v(valid)"][t < 1e-9] = VDDD
    for k in range(1, 16):
        data[f"v(xdut.sel{k})"] = pulse(t, slot0 + k * PERIOD, slot0 + (k + 1) * PERIOD)
    out = np.zeros_like(t)
    for k, level in enumerate(levels):
        start = slot0 + k * PERIOD
        previous = levels[k - 1] if k else 0.0
        inside = (t >= start) & (t < start + PERIOD)
        out[inside] = level + (previous - level) * np.exp(-(t[inside] - start) / 2e-9)
    data["v(out_sig)"] = out
    data["v(out_ref)"] = np.zeros_like(t)
    return raw.Plot("test", "tran", list(data), data)


def test_read_frame_samples_35ns_into_each_slot():
    levels = np.where(np.arange(16) % 2 == 0, 0.39, 0.0)
    read = readout.read_frame(frame_plot(500e-9, levels), 0)
    assert read == pytest.approx(levels, abs=1e-6)
    early = readout.read_frame(frame_plot(500e-9, levels), 0, delay=2e-9)
    assert np.abs(early - levels).max() > 0.1


def test_select_of_a_later_frame_is_not_taken():
    levels = np.full(16, 0.2)
    plot = frame_plot(500e-9, levels)
    t = plot["time"]
    # sel9 stuck low in this frame, high only after valid has fallen
    plot.data["v(xdut.sel9)"] = pulse(t, 500e-9 + 16.5 * PERIOD, t[-1] + 1)
    with pytest.raises(waveform.MeasureError):
        readout.slot_starts(plot, 0)


def test_power_up_glitch_is_not_a_frame():
    levels = np.full(16, 0.2)
    plot = frame_plot(500e-9, levels, glitch=True)
    assert readout.slot_starts(plot, 0)[0] == pytest.approx(500e-9, abs=0.2e-9)
    with pytest.raises(waveform.MeasureError):
        readout.slot_starts(plot, 1)


def wake_plot(first_error, offset=0.0):
    """A wake frame whose slot 0 heads for final + offset, then slot 0 of an awake frame at final."""
    t = np.arange(0, 2e-6, 0.1e-9)
    trig_time, slot0, awake_slot0 = 200e-9, 875e-9, 1925e-9
    final = 0.39
    target = final + offset
    # the output approaches its level slowly enough to leave first_error at the first sample
    tau = (slot0 + 35e-9 - trig_time) / np.log(target / first_error)
    out = np.where(t < trig_time, 0.0, target * (1 - np.exp(-(t - trig_time) / tau)))
    out[t >= slot0 + PERIOD] = 0.1
    out[t >= awake_slot0] = final
    valid = pulse(t, slot0, slot0 + 16 * PERIOD) + pulse(t, awake_slot0, 2e-6)
    data = {"time": t, "v(trig)": pulse(t, trig_time, trig_time + PERIOD), "v(valid)": valid,
            "v(xdut.sel1)": pulse(t, slot0 + PERIOD, slot0 + 2 * PERIOD),
            "v(out_sig)": out, "v(out_ref)": np.zeros_like(t)}
    return raw.Plot("test", "tran", list(data), data)


def test_wake_passes_a_settled_first_sample():
    figures = wake.figures(wake_plot(0.5e-3), wake_plot(0.2e-3))
    assert figures["first_sample_error_mv"] == pytest.approx(0.5, rel=0.02)
    tau = 710e-9 / np.log(0.39 / 0.5e-3)
    assert figures["wake_ns"] == pytest.approx(tau * np.log(0.39 / 2e-3) * 1e9, rel=0.01)


def test_wake_fails_an_unsettled_first_sample():
    with pytest.raises(waveform.MeasureError):
        wake.figures(wake_plot(0.5e-3), wake_plot(6e-3))


def test_wake_fails_a_settled_first_sample_3mv_from_the_awake_read():
    with pytest.raises(waveform.MeasureError, match="awake read"):
        wake.figures(wake_plot(1e-6, offset=3e-3), wake_plot(0.2e-3))
    with pytest.raises(waveform.MeasureError, match="awake read"):
        wake.figures(wake_plot(0.2e-3), wake_plot(1e-6, offset=-3e-3))
