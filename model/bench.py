"""Model bench: the fit at this corner, the model against the transistors' settling step in
both readout modes, and the model's INL on the evenly spaced frame."""

import math
import sys
from pathlib import Path

import numpy as np

from measure import inl, readout, settle, waveform
from model import characterise, fitting, icarus, spice

INL_LEVELS = 0.9 + 0.4 * np.arange(16) / 15

# figure suffix, fast pin and slot length in ns of each mode's step
MODES = (("", False, 200), ("_fast", True, 100))

# The 40 MHz step takes 100 ns slots to save CPU time, because it settles in about 10 ns. On the
# schematic of commit f357cee its transistors' settling stayed within 0.0012 ns of scratch runs
# with 200 ns slots at every corner, and the step at tt took 9.3 s of CPU against 11.5 s.
FIRST_SELECT = 150


def transistor_step(folder, fast, slot):
    """The settle bench's step on two channels, the reference, the bus loads and the core."""
    back = FIRST_SELECT + slot
    end = back + slot
    spice.run(folder, "settle_step", fast=int(fast), slot=slot, back=f"{back}n", back_end=f"{back + 1}n",
              back_late=f"{back + 0.5}n", back_late_end=f"{back + 1.5}n", stop=f"{end}n")
    plot = spice.read(Path(folder) / "settle_step.raw",
                      ["v(out_sig)", "v(out_ref)", "v(valid)", "v(sel0)", "v(sel1)"], stop=end * 1e-9)
    # channel 1 takes slot 1 and channel 0 slot 2, under the names the settle measure reads
    plot.data["v(xdut.sel1)"] = plot["v(sel1)"]
    plot.data["v(xdut.sel2)"] = plot["v(sel0)"]
    return settle.figures(plot)


def model_runs(folder, parameter_file):
    """The model's step in each mode, and its evenly spaced frame at 20 MHz."""
    program = icarus.compile_bench(folder, parameter_file)
    high = readout.supply("vddd")
    steps = {}
    for suffix, fast, slot in MODES:
        step = [(slot, 3, 0.9, [1.3, 0.9, 1.3] + [0.9] * 13)]
        _, plot = icarus.run(program, folder, "settle_step" + suffix, step, waveform=True,
                             logic_high=high, fast=fast)
        steps[suffix] = settle.figures(plot)
    _, plot = icarus.run(program, folder, "inl_frame", [(50, 16, 0.9, INL_LEVELS)], waveform=True,
                         logic_high=high)
    return steps, inl.figures(plot)


def mode_figures(suffix, model, transistors, parameters, checks):
    difference = model["settle_ns"] - transistors["settle_ns"]
    name = suffix.upper()
    figures = {
        "settle_error_ns": abs(difference),
        "settle_difference_ns": difference,
        "model_settle_ns": model["settle_ns"],
        "transistor_settle_ns": transistors["settle_ns"],
        "model_settle_fall_ns": model["settle_fall_ns"],
        "model_settle_rise_ns": model["settle_rise_ns"],
        "transistor_settle_fall_ns": transistors["settle_fall_ns"],
        "transistor_settle_rise_ns": transistors["settle_rise_ns"],
        "buffer_gain": parameters["BUFFER_C1" + name],
        "slew_rise_v_per_us": parameters["SLEW_RISE" + name] * 1e3,
        "slew_fall_v_per_us": parameters["SLEW_FALL" + name] * 1e3,
        "pole_mhz": parameters["POLE_FREQUENCY" + name] * 1e3 / (2 * math.pi),
        "damping": parameters["DAMPING" + name],
        "wake_time_ns": parameters["WAKE_TIME" + name],
        "core_settle_rise_ns": checks["core_settle_rise_ns" + suffix],
        "core_settle_fall_ns": checks["core_settle_fall_ns" + suffix],
    }
    return {key + suffix: value for key, value in figures.items()}


def main():
    folder = Path(readout.run_file("."))
    try:
        parameters, checks = characterise.fit(folder / "fit")
        characterise.write(folder / "fit", parameters, checks)
        transistors = {suffix: transistor_step(folder / ("step" + suffix), fast, slot)
                       for suffix, fast, slot in MODES}
        model, frame = model_runs(folder / "icarus", folder / "fit" / characterise.PARAMETER_FILE)
    except (spice.SimulationError, fitting.FitError, icarus.ModelRunError,
            waveform.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    figures = {}
    for suffix, _, _ in MODES:
        figures.update(mode_figures(suffix, model[suffix], transistors[suffix], parameters, checks))
    figures.update({
        "model_inl_pct": frame["inl_pct"],
        "model_span_mv": frame["span_mv"],
        "pedestal_mv": parameters["PEDESTAL"] * 1e3,
        "pedestal_slope": parameters["PEDESTAL_SLOPE"],
        "follower_gain": parameters["FOLLOWER_C1"],
    })
    readout.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
