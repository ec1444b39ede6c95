import math

import numpy as np
import pytest

from measure import offset, raw, readout, waveform

TAU = 2e-9
STEP = 0.4
BAND = 2e-3
EXPECTED = TAU * math.log(STEP / BAND)


def test_rc_step_settles_in_tau_log_ratio(rc_step):
    plot = raw.read(rc_step[0])
    t, out = plot["time"], plot["v(out)"]
    rise = waveform.settling_time(t, out, 5e-9, STEP, BAND, stop=45e-9)
    fall = waveform.settling_time(t, out, 45e-9, 0.0, BAND)
    assert rise == pytest.approx(EXPECTED, rel=0.02)
    assert fall == pytest.approx(EXPECTED, rel=0.02)


def test_settling_counts_from_its_own_edge(rc_step):
    plot = raw.read(rc_step[0])
    t, out = plot["time"], plot["v(out)"]
    # measured from the other edge, the falling step is still moving
    with pytest.raises(waveform.MeasureError):
        waveform.settling_time(t, out, 5e-9, STEP, BAND)


def test_synthetic_exponential():
    t = np.linspace(0, 60e-9, 60001)
    start = 10e-9
    y = np.where(t < start, 0.9, 0.5 + 0.4 * np.exp(-(t - start) / 3e-9))
    measured = waveform.settling_time(t, y, start, 0.5, BAND)
    assert measured == pytest.approx(3e-9 * math.log(0.4 / BAND), rel=0.01)


def test_ascii_and_binary_agree(rc_step):
    binary, ascii_ = raw.read(rc_step[0]), raw.read(rc_step[1])
    assert np.allclose(binary["v(out)"], ascii_["v(out)"], atol=1e-9)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(raw.RawFileError):
        raw.read(tmp_path / "absent.raw")


@pytest.mark.parametrize("index", [0, 1])
def test_truncated_raw_file_fails(rc_step, tmp_path, index):
    data = rc_step[index].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(raw.RawFileError):
        raw.read(cut)


def test_header_only_raw_file_fails(rc_step, tmp_path):
    data = rc_step[0].read_bytes()
    cut = tmp_path / "header.raw"
    cut.write_bytes(data[: data.index(b"Binary:")])
    with pytest.raises(raw.RawFileError):
        raw.read(cut)


def test_unknown_vector_fails(rc_step):
    with pytest.raises(raw.RawFileError):
        raw.read(rc_step[0])["v(nowhere)"]


@pytest.mark.parametrize("offsets", [[0.5, -3.2, 2.9, 1.0], [1.0, 2.9, -3.2, 0.5]])
def test_worst_offset_in_either_order(offsets):
    assert waveform.worst(offsets) == -3.2


@pytest.mark.parametrize("sigmas", [[1.2, 3.7, 2.0], [3.7, 2.0, 1.2], [2.0, 1.2, 3.7]])
def test_worst_sigma_in_every_order(sigmas):
    assert max(sigmas) == 3.7
    assert waveform.worst(sigmas) == 3.7


def test_spread_is_sample_sigma():
    assert waveform.spread([1.0, -1.0, 1.0, -1.0]) == pytest.approx(math.sqrt(4 / 3))
    with pytest.raises(waveform.MeasureError):
        waveform.spread([1.0])


def test_endpoint_inl():
    x = np.linspace(0.9, 1.3, 16)
    y = 0.97 * (x - 0.9)
    y[7] += 0.002
    assert waveform.endpoint_inl_percent(x, y) == pytest.approx(0.002 / (0.97 * 0.4) * 100)
    assert waveform.endpoint_inl_percent(x[::-1], y[::-1]) == pytest.approx(0.002 / (0.97 * 0.4) * 100)


def test_crossings_interpolate_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 1.0, 1.0, 0.0])
    assert waveform.crossings(t, y, 0.5, "rise") == pytest.approx([0.5])
    assert waveform.crossings(t, y, 0.5, "fall") == pytest.approx([2.5])


def alternating(levels=16):
    high = np.arange(levels) % 2 == 0
    return high, np.where(high, 0.39, 0.0)


def test_read_error_is_largest_slot_difference():
    high, settled = alternating()
    fast = settled.copy()
    fast[5] += 0.0015
    fast[9] -= 0.0032
    assert waveform.read_error(fast, settled, high, 0.4) == pytest.approx(0.0032)
    assert waveform.read_error(fast[::-1], settled[::-1], high[::-1], 0.4) == pytest.approx(0.0032)


def test_read_error_refuses_a_wrong_level():
    high, settled = alternating()
    fast = settled.copy()
    fast[3] = 0.35
    with pytest.raises(waveform.MeasureError):
        waveform.read_error(fast, settled, high, 0.4)


def test_read_error_refuses_a_small_swing():
    high, settled = alternating()
    settled = settled * 0.7
    with pytest.raises(waveform.MeasureError):
        waveform.read_error(settled, settled, high, 0.4)


def test_sample_outside_record_fails():
    with pytest.raises(waveform.MeasureError):
        waveform.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def select_frame(handover, odd_one):
    """Sixteen selects of one frame, each falling 0.35 ns after the next rises, except the
    fall of sel[odd_one], which comes handover after the rise of the select after it."""
    t = np.linspace(0, 900e-9, 180001)
    edge = 0.1e-9
    plot = {"time": t}
    for k in range(16):
        rise = 50e-9 * (k + 1)
        fall = rise + 50e-9 + (handover if k == odd_one else 0.35e-9)
        if k == 15:
            fall = 880e-9
        plot[f"v(xdut.sel{k})"] = (1.8 * np.clip((t - rise) / edge + 0.5, 0, 1)
                                   * np.clip((fall - t) / edge + 0.5, 0, 1))
    return plot


@pytest.mark.parametrize("handover, expected", [(0.3e-9, 0.3e-9), (-0.4e-9, -0.4e-9),
                                                (1.0e-9, 0.35e-9)])
def test_select_overlap_is_the_least_over_every_handover(monkeypatch, handover, expected):
    from measure import frame, readout
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    monkeypatch.setattr(readout, "RESET_RELEASE", 0.0)
    assert frame.overlap(select_frame(handover, 6)) == pytest.approx(expected, abs=2e-12)


def test_select_overlap_fails_without_a_fall_at_the_handover(monkeypatch):
    from measure import frame, readout, waveform
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    monkeypatch.setattr(readout, "RESET_RELEASE", 0.0)
    plot = select_frame(0.35e-9, 6)
    plot["v(xdut.sel6)"] = np.where(plot["time"] > 350e-9, 1.8, plot["v(xdut.sel6)"])
    with pytest.raises(waveform.MeasureError):
        frame.overlap(plot)


SLOT = 50e-9
OFFSETS = np.array([1.2, -0.4, 0.9, 2.1, -1.3, 0.2, 1.7, 0.6,
                    -0.8, 1.1, 0.3, 2.4, -0.1, 0.8, 1.5, 0.4]) * 1e-3


def offset_plot(offsets=OFFSETS, stop=900e-9):
    """Selects as the offset deck drives them, out_sig - out_ref settling to each slot's offset."""
    t = np.arange(0, stop, 0.1e-9)
    slot0 = 105e-9
    rises = slot0 + SLOT * np.arange(16)
    rises[0] = slot0 - SLOT
    data = {"time": t}
    for k, rise in enumerate(rises):
        fall = rises[k + 1] + 0.4e-9 if k < 15 else np.inf
        on = np.clip((t - rise) / 1e-9 + 0.5, 0, 1) * np.clip((fall - t) / 1e-9 + 0.5, 0, 1)
        data[f"v(sel{k})"] = 1.8 * on
    # each handover kicks the difference 50 mV, and the lead-in heads for -20 mV
    difference = np.zeros_like(t)
    targets = [-20e-3, *offsets]
    for start, target in zip([rises[0], slot0, *rises[1:]], targets):
        inside = t >= start
        difference[inside] = target + 50e-3 * np.exp(-(t[inside] - start) / 2e-9)
    data["v(out_ref)"] = np.full_like(t, 0.48)
    data["v(out_sig)"] = 0.48 + difference
    return raw.Plot("test", "tran", list(data), data)


@pytest.fixture
def logic_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")


def test_offset_spread_and_mean(logic_supply):
    figures = offset.figures(offset_plot())
    assert figures["sigma_mv"] == pytest.approx(np.std(OFFSETS, ddof=1) * 1e3, rel=1e-3)
    assert figures["mean_mv"] == pytest.approx(np.mean(OFFSETS) * 1e3, rel=1e-3)


def test_offset_slot_0_starts_after_the_lead_in(logic_supply):
    starts = offset.slot_starts(offset_plot())
    assert starts[0] == pytest.approx(105e-9, abs=0.1e-9)
    assert np.diff(starts) == pytest.approx(np.full(15, SLOT), abs=0.1e-9)


def test_offset_of_a_reversed_row(logic_supply):
    figures = offset.figures(offset_plot(-OFFSETS[::-1]))
    assert figures["sigma_mv"] == pytest.approx(np.std(OFFSETS, ddof=1) * 1e3, rel=1e-3)
    assert figures["mean_mv"] == pytest.approx(-np.mean(OFFSETS) * 1e3, rel=1e-3)


def test_offset_run_stopped_before_the_last_read_fails(logic_supply):
    with pytest.raises(waveform.MeasureError):
        offset.figures(offset_plot(stop=885e-9))


def test_offset_missing_select_edge_fails(logic_supply):
    plot = offset_plot()
    plot.data["v(sel9)"] = np.zeros_like(plot["time"])
    with pytest.raises(waveform.MeasureError):
        offset.figures(plot)


def test_offset_missing_raw_file_fails(logic_supply, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        readout.main(offset.figures, "offset.raw")
    assert stop.value.code == 1


@pytest.mark.parametrize("index", [0, 1])
def test_offset_truncated_raw_file_fails(rc_step, logic_supply, monkeypatch, tmp_path, index):
    data = rc_step[index].read_bytes()
    (tmp_path / "offset.raw").write_bytes(data[: len(data) // 2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        readout.main(offset.figures, "offset.raw")
    assert stop.value.code == 1


def powerdown_record(fast_at=2.11e-6, trigger_at=3.31e-6, wake_at=3.33e-6):
    """Supply currents of 3 uA before fast rises and 5 uA after it, split between vdda and vddd."""
    t = np.linspace(0, 3.4e-6, 34001)
    edge = 1e-9

    def step(at):
        return 1.8 * np.clip((t - at) / edge, 0, 1)

    current = np.where(t < fast_at + 50e-9, 3e-6, 5e-6)
    return {"time": t, "i(vdda)": -0.75 * current, "i(vddd)": -0.25 * current,
            "v(fast)": step(fast_at), "v(trig)": step(trigger_at) - step(trigger_at + 20e-9),
            "v(wake)": step(wake_at)}


def test_powerdown_reads_each_mode_over_its_own_microsecond(monkeypatch):
    from measure import powerdown
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    figures = powerdown.figures(powerdown_record())
    assert figures["ipd_ua"] == pytest.approx(3.0, rel=1e-3)
    assert figures["ipd_fast_ua"] == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("change", [{"fast_at": 2.5e-6}, {"wake_at": 3.2e-6}])
def test_powerdown_fails_on_a_late_fast_edge_or_an_early_wake(monkeypatch, change):
    from measure import powerdown
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    with pytest.raises(waveform.MeasureError):
        powerdown.figures(powerdown_record(**change))
