import json
import re
import shutil

import numpy as np
import pytest

from model import characterise, dynamics, fitting, icarus, spice


def ascii_raw(path, names, columns, plotname="Transient Analysis"):
    lines = ["Title: model fit test", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(columns[0])):
        lines.append(f" {point}\t{float(columns[0][point])!r}")
        lines += [f"\t{float(column[point])!r}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


# curves

def test_follower_curve_recovered():
    level = np.linspace(0.85, 1.35, 101)
    known = np.array([0.49, 0.98, -0.04, 0.03, 0.06, -0.18])
    bus = np.polynomial.polynomial.polyval(level - 1.1, known)
    found, residual = fitting.polynomial(level, bus, 1.1, 5, 1e-6)
    assert residual < 1e-9
    assert np.allclose(found, known, rtol=1e-6, atol=1e-9)


def test_curve_beyond_its_order_fails():
    level = np.linspace(0.85, 1.35, 101)
    with pytest.raises(fitting.FitError):
        fitting.polynomial(level, np.where(level > 1.1, 0.6, 0.4), 1.1, 5, 100e-6)


def test_pedestal_line_recovered():
    level = np.array([0.9, 1.0, 1.1, 1.2, 1.3])
    held = level - 10.5e-3 + 4e-3 * (level - 0.9)
    offset, slope, residual = fitting.pedestal(level, held, 0.9)
    assert offset == pytest.approx(-10.5e-3, rel=1e-6)
    assert slope == pytest.approx(4e-3, rel=1e-6)
    assert residual < 1e-12


# buffer steps

KNOWN = {"slew_rise": 38e6, "slew_fall": 53e6, "frequency": 0.72e9, "damping": 1.06}


def synthetic_step(initial, final):
    """A step of the known buffer sampled as unevenly as a transient is, from 5 ns before it."""
    times, levels = dynamics.response(initial, final, KNOWN["frequency"], KNOWN["damping"],
                                      KNOWN["slew_rise"], KNOWN["slew_fall"], 140e-9)
    rng = np.random.default_rng(3)
    sampled = np.unique(np.concatenate([np.sort(rng.uniform(0, 140e-9, 700)), [0.0, 140e-9]]))
    t = np.concatenate([[-5e-9], sampled]) + 20e-9
    y = np.concatenate([[initial], np.interp(sampled, times, levels)])
    return t, y


def test_buffer_dynamics_recovered():
    steps = {"rise": synthetic_step(0.29, 0.68), "fall": synthetic_step(0.68, 0.29),
             "up": synthetic_step(0.475, 0.495), "down": synthetic_step(0.495, 0.475)}
    records = {name: fitting.step_record(t, y, 20e-9, 155e-9, 40e-9) for name, (t, y) in steps.items()}
    slopes = [fitting.slew_rate(*steps[name], 20e-9, 155e-9) for name in ("rise", "fall")]
    frequency, damping, _ = fitting.pole_pair(
        [(*steps[name], 20e-9, 155e-9) for name in ("up", "down")], 40e-9)
    assert frequency == pytest.approx(KNOWN["frequency"], rel=0.02)
    assert damping == pytest.approx(KNOWN["damping"], rel=0.02)
    assert slopes[0] == pytest.approx(KNOWN["slew_rise"], rel=0.15)
    assert slopes[1] == pytest.approx(KNOWN["slew_fall"], rel=0.15)

    # a first estimate 30 % off still lands on the known buffer
    guess = (slopes[0] * 1.3, slopes[1] * 0.7, frequency * 1.3, damping * 0.8)
    found = fitting.buffer_dynamics([records["rise"], records["fall"]],
                                    [records["up"], records["down"]], guess)
    for value, name in zip(found, ("slew_rise", "slew_fall", "frequency", "damping")):
        assert value == pytest.approx(KNOWN[name], rel=0.01), name


def test_flat_step_fails():
    t = np.linspace(0, 300e-9, 301)
    with pytest.raises(fitting.FitError):
        fitting.slew_rate(t, np.full_like(t, 0.5), 20e-9, 165e-9)


def test_underdamped_pole_pair_recovered():
    x = np.linspace(0, 40e-9, 400)
    share = fitting.pole_pair_error(x, 0.5e9, 0.7)
    t = np.concatenate([[0.0], x + 20e-9, [200e-9]])
    y = np.concatenate([[0.5], 0.52 - 0.02 * share, [0.52]])
    frequency, damping, worst = fitting.pole_pair([(t, y, 20e-9, 200e-9)], 40e-9)
    assert frequency == pytest.approx(0.5e9, rel=1e-3)
    assert damping == pytest.approx(0.7, rel=1e-3)


# simulation output

def test_missing_raw_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read(tmp_path / "channel_dc.raw", ["v(in)", "v(sense)"])


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "core_dc.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\n\x00\x17garbage\xff\n")
    with pytest.raises(spice.SimulationError):
        spice.read(path, ["v(sense)", "v(out)"])


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "core_step.raw"
    header = ("Title: x\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
              "No. Points: 100\nVariables:\n\t0\ttime\ttime\n\t1\tv(out_sig)\tvoltage\nBinary:\n")
    path.write_bytes(header.encode() + np.zeros(37).tobytes())
    with pytest.raises(spice.SimulationError):
        spice.read(path, ["v(out_sig)"])


def test_text_in_values_fails(tmp_path):
    path = ascii_raw(tmp_path / "core_dc.raw", ["v(sense)", "v(out)"], [[0.3, 0.4], [0.3, 0.4]])
    path.write_text(path.read_text().replace("0.4\n", "nonsense\n", 1))
    with pytest.raises(spice.SimulationError):
        spice.read(path, ["v(sense)", "v(out)"])


def test_missing_vector_fails(tmp_path):
    path = ascii_raw(tmp_path / "channel_dc.raw", ["v(in)"], [[0.85, 0.9, 0.95]], "DC transfer")
    with pytest.raises(spice.SimulationError):
        spice.read(path, ["v(in)", "v(sense)"])


def test_short_transient_fails(tmp_path):
    time = np.linspace(0, 100e-9, 11)
    path = ascii_raw(tmp_path / "core_wake.raw", ["time", "v(out_sig)", "v(out_ref)"],
                     [time, np.full(11, 0.5), np.full(11, 0.4)])
    assert spice.read(path, ["v(out_sig)"], stop=100e-9)["v(out_sig)"].size == 11
    with pytest.raises(spice.SimulationError):
        spice.read(path, ["v(out_sig)", "v(out_ref)"], stop=420e-9)


def test_fit_fails_without_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert characterise.main([str(tmp_path)]) == 1
    assert not (tmp_path / characterise.PARAMETER_FILE).exists()


# model defaults

def fitted_record(path, corner, **changes):
    text = characterise.MODEL_SOURCE.read_text()
    names = [name for name in re.findall(r"parameter real (\w+) =", text) if name != "STEP"]
    parameters = {name: 0.125 + k for k, name in enumerate(names)}
    parameters.update(changes)
    path.write_text(json.dumps({"corner": corner, "parameters": parameters, "checks": {}}))
    return parameters


def test_defaults_written_from_a_fit_at_tt(tmp_path):
    source = tmp_path / "kumux_model.sv"
    shutil.copy(characterise.MODEL_SOURCE, source)
    parameters = fitted_record(tmp_path / "params.json", "tt")
    characterise.write_defaults(tmp_path / "params.json", "a test run", source)
    text = source.read_text()
    for name, value in parameters.items():
        assert f"parameter real {name} = {value:.6g}," in text
    assert "parameter real STEP = 0.02" in text
    assert text.startswith("`timescale 1ns/1ps\n\n// defaults are the fit from a test run,\n"
                           "// written by python3 -m model.characterise --defaults;")


def test_defaults_refuse_another_corner(tmp_path):
    source = tmp_path / "kumux_model.sv"
    shutil.copy(characterise.MODEL_SOURCE, source)
    fitted_record(tmp_path / "params.json", "ss_cold")
    with pytest.raises(fitting.FitError):
        characterise.write_defaults(tmp_path / "params.json", "a test run", source)
    assert source.read_text() == characterise.MODEL_SOURCE.read_text()


def test_defaults_refuse_a_fit_without_the_fast_set(tmp_path):
    source = tmp_path / "kumux_model.sv"
    shutil.copy(characterise.MODEL_SOURCE, source)
    path = tmp_path / "params.json"
    fitted_record(path, "tt")
    record = json.loads(path.read_text())
    del record["parameters"]["SLEW_RISE_FAST"]
    path.write_text(json.dumps(record))
    with pytest.raises(fitting.FitError):
        characterise.write_defaults(path, "a test run", source)


# model in each readout mode

def test_model_takes_the_buffer_of_its_mode(tmp_path):
    parameters = tmp_path / "params.svh"
    parameters.write_text("`define KUMUX_MODEL_PARAMS .SLEW_RISE(0.02), .SLEW_FALL(0.025), "
                          ".SLEW_RISE_FAST(0.035), .SLEW_FALL_FAST(0.045)\n")
    program = icarus.compile_bench(tmp_path, parameters)
    step = [(200, 3, 0.9, [1.3, 0.9, 1.3] + [0.9] * 13)]
    for fast, rise, fall in ((False, 0.02, 0.025), (True, 0.035, 0.045)):
        _, plot = icarus.run(program, tmp_path, f"step_{int(fast)}", step, waveform=True, fast=fast)
        # slopes over 2 ns, because the dump and the model's steps do not line up
        t, out = plot["time"], plot["v(out_sig)"]
        span = 40
        frame = plot["v(valid)"][:-span] > 0.9
        slope = ((out[span:] - out[:-span]) / (t[span:] - t[:-span]) * 1e-9)[frame]
        assert slope.max() == pytest.approx(rise, rel=0.015)
        assert -slope.min() == pytest.approx(fall, rel=0.015)
