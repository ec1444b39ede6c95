"""Block simulations at the corner in the environment, handed to model.fitting for the
real-number model's parameters."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import waveform
from model import fitting, spice

HOLD_REFERENCE = 0.9
INPUT_LOW, INPUT_HIGH = 0.9, 1.3

FOLLOWER_CENTER = 1.1
FOLLOWER_LOW, FOLLOWER_HIGH = 0.85, 1.35
BUFFER_CENTER = 0.5
BUFFER_POINTS = 17

# the buffer is swept over the bus range that the follower sweep reaches, plus this margin,
# because at ff_hot its output stage bends below 0.26 V, where no bus level ever lies
BUFFER_MARGIN = 0.01

# quintic, because a cubic leaves 90 uV of the follower curve and a quartic 32 uV at tt
ORDER = 5
CURVE_TOLERANCE = 100e-6

PEDESTAL_LEVELS = (0.9, 1.0, 1.1, 1.2, 1.3)
PEDESTAL_FIRST, PEDESTAL_SLOT, PEDESTAL_OVERLAP = 150e-9, 100e-9, 0.5e-9
SMALL_STEP = 20e-3
BAND = 2e-3

STEP_RISE, STEP_FALL, STEP_STOP = 20e-9, 170e-9, 320e-9
STEP_WINDOW = 40e-9
WAKE_START, WAKE_STOP = 20e-9, 420e-9
FINAL_MARGIN = 5e-9

PARAMETER_FILE = "kumux_model_params.svh"
MODEL_SOURCE = Path(__file__).parent / "kumux_model.sv"

# the core's fits in each readout mode: parameter suffix, level of the fast pin, work folder
MODES = (("", 0, "."), ("_FAST", 1, "fast"))


def ns(seconds):
    return f"{seconds * 1e9:.6g}n"


def follower_curve(folder):
    spice.run(folder, "channel_dc", low=FOLLOWER_LOW, high=FOLLOWER_HIGH, step="5m")
    plot = spice.read(Path(folder) / "channel_dc.raw", ["v(in)", "v(sense)"])
    level, bus = plot["v(in)"], plot["v(sense)"]
    coefficients, residual = fitting.polynomial(level, bus, FOLLOWER_CENTER, ORDER, CURVE_TOLERANCE)
    span = (level >= INPUT_LOW - 1e-9) & (level <= INPUT_HIGH + 1e-9)
    return coefficients, {"follower_residual_uv": residual * 1e6,
                          "follower_chord_pct": fitting.chord_deviation(level[span], bus[span]) * 100}


def pedestal_line(folder):
    """Pedestal against level, one channel a level.

    Each channel is read at the end of its own select onto the loaded bus, because the
    follower's extra 200 uA then pulls its source down and the gate capacitance carries
    about 9 mV (at tt) of that into the hold node, which every read sees.
    """
    count = len(PEDESTAL_LEVELS)
    inputs = [f"vsrc{k} src{k} 0 {level}\nrsrc{k} src{k} in{k} 1k" for k, level in enumerate(PEDESTAL_LEVELS)]
    selects = []
    for k in range(count):
        on = PEDESTAL_FIRST + k * PEDESTAL_SLOT
        off = on + PEDESTAL_SLOT + PEDESTAL_OVERLAP
        selects.append(f"vsel{k} sel{k} 0 pwl(0 0 {ns(on)} 0 {ns(on + 1e-9)} {{vddd}} "
                       f"{ns(off)} {{vddd}} {ns(off + 1e-9)} 0)")
    stop = PEDESTAL_FIRST + count * PEDESTAL_SLOT
    names = [f"v(xarray.hold{k})" for k in range(count)]
    spice.run(folder, "pedestal", inputs="\n".join(inputs), selects="\n".join(selects),
              saves=" ".join(names), stop=ns(stop))
    plot = spice.read(Path(folder) / "pedestal.raw", names, stop=stop)
    held = [waveform.sample(plot["time"], plot[name], PEDESTAL_FIRST + (k + 1) * PEDESTAL_SLOT - FINAL_MARGIN)[0]
            for k, name in enumerate(names)]
    offset, slope, residual = fitting.pedestal(PEDESTAL_LEVELS, held, HOLD_REFERENCE)
    return offset, slope, {"pedestal_residual_uv": residual * 1e6}


def buffer_curve(folder, low, high, fast):
    step = (high - low) / (BUFFER_POINTS - 1)
    spice.run(folder, "core_dc", fast=fast, low=f"{low:.6f}", high=f"{high + step / 2:.6f}",
              step=f"{step:.6f}")
    plot = spice.read(Path(folder) / "core_dc.raw", ["v(sense)", "v(out)"])
    bus, out = plot["v(sense)"], plot["v(out)"]
    if bus.size != BUFFER_POINTS:
        raise fitting.FitError(f"the buffer sweep holds {bus.size} of {BUFFER_POINTS} points")
    coefficients, residual = fitting.polynomial(bus, out, BUFFER_CENTER, ORDER, CURVE_TOLERANCE)
    return coefficients, {"buffer_residual_uv": residual * 1e6,
                          "buffer_chord_pct": fitting.chord_deviation(bus, out) * 100}


def buffer_steps(folder, low, high, fast):
    """Slew rates and pole pair, first from the 20 % to 80 % slopes of the large steps and the
    small steps alone, then fitted to all four waveforms together."""
    middle = (low + high) / 2
    edge = 0.1e-9
    spice.run(folder, "core_step", fast=fast, low=f"{low:.6f}", high=f"{high:.6f}",
              small_low=f"{middle - SMALL_STEP / 2:.6f}", small_high=f"{middle + SMALL_STEP / 2:.6f}",
              rise=ns(STEP_RISE), rise_end=ns(STEP_RISE + edge), fall=ns(STEP_FALL),
              fall_end=ns(STEP_FALL + edge), stop=ns(STEP_STOP))
    plot = spice.read(Path(folder) / "core_step.raw", ["v(out_sig)", "v(out_ref)"], stop=STEP_STOP)
    t = plot["time"]
    steps = ((STEP_RISE, STEP_FALL - FINAL_MARGIN), (STEP_FALL, STEP_STOP - FINAL_MARGIN))
    large = [fitting.step_record(t, plot["v(out_sig)"], start, stop, STEP_WINDOW) for start, stop in steps]
    small = [fitting.step_record(t, plot["v(out_ref)"], start, stop, STEP_WINDOW) for start, stop in steps]

    slopes = [fitting.slew_rate(t, plot["v(out_sig)"], start, stop) for start, stop in steps]
    frequency, damping, _ = fitting.pole_pair(
        [(t, plot["v(out_ref)"], start, stop) for start, stop in steps], STEP_WINDOW)
    slew_rise, slew_fall, frequency, damping, worst = fitting.buffer_dynamics(
        large, small, (slopes[0], slopes[1], frequency, damping))

    core_settle = [fitting.settled_after(t, plot["v(out_sig)"], start, stop, BAND) for start, stop in steps]
    return slew_rise, slew_fall, frequency, damping, {
        "slope_rise_v_per_us": slopes[0] * 1e-6,
        "slope_fall_v_per_us": slopes[1] * 1e-6,
        "dynamics_worst_pct": worst * 100,
        "core_settle_rise_ns": core_settle[0] * 1e9,
        "core_settle_fall_ns": core_settle[1] * 1e9}


def wake_time(folder, low, high, fast):
    """Time from the enable edge until both outputs stay within 2 mV of their final level."""
    spice.run(folder, "core_wake", fast=fast, low=f"{low:.6f}", high=f"{high:.6f}",
              wake=ns(WAKE_START), wake_end=ns(WAKE_START + 1e-9), stop=ns(WAKE_STOP))
    plot = spice.read(Path(folder) / "core_wake.raw", ["v(out_sig)", "v(out_ref)"], stop=WAKE_STOP)
    edge = WAKE_START + 0.5e-9
    return max(fitting.settled_after(plot["time"], plot[name], edge, WAKE_STOP - FINAL_MARGIN, BAND)
               for name in ("v(out_sig)", "v(out_ref)"))


def core_fit(folder, fast, low, high, buffer_low, buffer_high):
    """The buffer's parameters in one readout mode, under their 20 MHz names."""
    buffer, checks = buffer_curve(folder, buffer_low, buffer_high, fast)
    slew_rise, slew_fall, frequency, damping, more = buffer_steps(folder, low, high, fast)
    checks.update(more)
    wake = wake_time(folder, low, high, fast)
    parameters = {
        **{f"BUFFER_C{k}": float(c) for k, c in enumerate(buffer)},
        "SLEW_RISE": slew_rise * 1e-9,
        "SLEW_FALL": slew_fall * 1e-9,
        "POLE_FREQUENCY": frequency * 1e-9,
        "DAMPING": damping,
        "WAKE_TIME": wake * 1e9,
    }
    return parameters, checks


def fit(folder):
    """Every block run and fit at the corner in the environment; the parameters in model units.

    The channel, follower and bus parameters are shared, and the buffer's are fitted in
    both readout modes, the 40 MHz ones under names that end in _FAST.
    """
    folder = Path(folder)
    follower, checks = follower_curve(folder)
    offset, slope, more = pedestal_line(folder)
    checks.update(more)

    def bus(level):
        held = level + offset + slope * (level - HOLD_REFERENCE)
        return float(np.polynomial.polynomial.polyval(held - FOLLOWER_CENTER, follower))

    low, high = bus(INPUT_LOW), bus(INPUT_HIGH)
    buffer_low = round(bus(FOLLOWER_LOW) - BUFFER_MARGIN, 3)
    buffer_high = round(bus(FOLLOWER_HIGH) + BUFFER_MARGIN, 3)
    if not 0.05 < buffer_low < low < high < buffer_high < 1.0:
        raise fitting.FitError(f"bus range {low:.3f} to {high:.3f} V is out of order")

    parameters = {
        "PEDESTAL": offset,
        "PEDESTAL_SLOPE": slope,
        "FOLLOWER_CENTER": FOLLOWER_CENTER,
        "FOLLOWER_LOW": FOLLOWER_LOW,
        "FOLLOWER_HIGH": FOLLOWER_HIGH,
        **{f"FOLLOWER_C{k}": float(c) for k, c in enumerate(follower)},
        "BUFFER_CENTER": BUFFER_CENTER,
        "BUFFER_LOW": buffer_low,
        "BUFFER_HIGH": buffer_high,
    }
    for suffix, fast, place in MODES:
        core, more = core_fit(folder / place, fast, low, high, buffer_low, buffer_high)
        parameters.update({name + suffix: value for name, value in core.items()})
        checks.update({name + suffix.lower(): value for name, value in more.items()})
    checks.update({"bus_low_v": low, "bus_high_v": high})
    return parameters, checks


def write(folder, parameters, checks):
    folder = Path(folder)
    listing = ", ".join(f".{name}({value:.9g})" for name, value in parameters.items())
    (folder / PARAMETER_FILE).write_text(f"`define KUMUX_MODEL_PARAMS {listing}\n")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    (folder / "params.json").write_text(json.dumps(
        {"corner": corner, "parameters": parameters, "checks": checks}, indent=2) + "\n")


def write_defaults(fitted, run, source=MODEL_SOURCE):
    """Put a fit at tt into the model's parameter defaults, and name the run in its first comment."""
    record = json.loads(Path(fitted).read_text())
    if record.get("corner") != "tt":
        raise fitting.FitError(f"{fitted} holds a fit at {record.get('corner') or 'no corner'}, not at tt")
    parameters = record["parameters"]
    text = Path(source).read_text()
    declared = set(re.findall(r"parameter real (\w+) =", text)) - {"STEP"}
    if declared != set(parameters):
        raise fitting.FitError(f"the fit and {source} name other parameters: "
                               f"{sorted(declared.symmetric_difference(parameters))}")
    for name, value in parameters.items():
        text = re.sub(rf"(parameter real {name} = )[^,\n]+", rf"\g<1>{value:.6g}", text)
    note = (f"// defaults are the fit from {run},\n"
            "// written by python3 -m model.characterise --defaults; the benches pass each corner's own fit\n")
    text, count = re.subn(r"\A`timescale 1ns/1ps\n\n(//[^\n]*\n)+", f"`timescale 1ns/1ps\n\n{note}", text)
    if count != 1:
        raise fitting.FitError(f"{source} does not open with its timescale and the defaults' comment")
    Path(source).write_text(text)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.characterise")
    parser.add_argument("folder", nargs="?", type=Path,
                        help="work folder for the block runs and the fitted parameters")
    parser.add_argument("--defaults", type=Path, metavar="PARAMS_JSON",
                        help="write this fit at tt into the defaults of model/kumux_model.sv")
    parser.add_argument("--run", help="the run that made PARAMS_JSON, named in the model's comment")
    arguments = parser.parse_args(argv)
    if (arguments.folder is None) == (arguments.defaults is None) or \
            (arguments.defaults is not None and not arguments.run):
        parser.print_usage(sys.stderr)
        print("give a work folder, or --defaults PARAMS_JSON with --run", file=sys.stderr)
        return 2

    if arguments.defaults is not None:
        try:
            write_defaults(arguments.defaults, arguments.run)
        except (OSError, ValueError, KeyError, fitting.FitError) as error:
            print(f"model defaults not written: {error}", file=sys.stderr)
            return 1
        print(f"model defaults: the fit in {arguments.defaults} written into {MODEL_SOURCE}")
        return 0

    folder = arguments.folder
    try:
        parameters, checks = fit(folder)
        write(folder, parameters, checks)
    except (spice.SimulationError, fitting.FitError) as error:
        print(f"model fit failed: {error}", file=sys.stderr)
        return 1
    print(f"model fit: parameters in {folder / PARAMETER_FILE}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
