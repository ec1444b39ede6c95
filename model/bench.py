"""Model bench: the fit at this corner, the model against the transistors' settling step, and
the model's INL on the evenly spaced frame."""

import math
import sys
from pathlib import Path

import numpy as np

from measure import inl, readout, settle, waveform
from model import fit, fitting, icarus, spice

STEP_STOP = 550e-9
INL_LEVELS = 0.9 + 0.4 * np.arange(16) / 15


def transistor_step(folder):
    """The settle bench's step on two channels, the reference, the bus loads and the core."""
    spice.run(folder, "settle_step")
    plot = spice.read(Path(folder) / "settle_step.raw",
                      ["v(out_sig)", "v(out_ref)", "v(valid)", "v(sel0)", "v(sel1)"], stop=STEP_STOP)
    # channel 1 takes slot 1 and channel 0 slot 2, under the names the settle measure reads
    plot.data["v(xdut.sel1)"] = plot["v(sel1)"]
    plot.data["v(xdut.sel2)"] = plot["v(sel0)"]
    return settle.figures(plot)


def model_runs(folder, parameter_file):
    program = icarus.compile_bench(folder, parameter_file)
    high = readout.supply("vddd")
    step = [(200, 3, 0.9, [1.3, 0.9, 1.3] + [0.9] * 13)]
    _, plot = icarus.run(program, folder, "settle_step", step, waveform=True, logic_high=high)
    step_figures = settle.figures(plot)
    _, plot = icarus.run(program, folder, "inl_frame", [(50, 16, 0.9, INL_LEVELS)], waveform=True,
                         logic_high=high)
    return step_figures, inl.figures(plot)


def main():
    folder = Path(readout.run_file("."))
    try:
        parameters, checks = fit.fit(folder / "fit")
        fit.write(folder / "fit", parameters, checks)
        transistors = transistor_step(folder / "step")
        model, frame = model_runs(folder / "icarus", folder / "fit" / fit.PARAMETER_FILE)
    except (spice.SimulationError, fitting.FitError, icarus.ModelRunError,
            waveform.MeasureError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    difference = model["settle_ns"] - transistors["settle_ns"]
    figures = {
        "settle_error_ns": abs(difference),
        "settle_difference_ns": difference,
        "model_settle_ns": model["settle_ns"],
        "transistor_settle_ns": transistors["settle_ns"],
        "model_settle_fall_ns": model["settle_fall_ns"],
        "model_settle_rise_ns": model["settle_rise_ns"],
        "transistor_settle_fall_ns": transistors["settle_fall_ns"],
        "transistor_settle_rise_ns": transistors["settle_rise_ns"],
        "model_inl_pct": frame["inl_pct"],
        "model_span_mv": frame["span_mv"],
        "pedestal_mv": parameters["PEDESTAL"] * 1e3,
        "pedestal_slope": parameters["PEDESTAL_SLOPE"],
        "follower_gain": parameters["FOLLOWER_C1"],
        "buffer_gain": parameters["BUFFER_C1"],
        "slew_rise_v_per_us": parameters["SLEW_RISE"] * 1e3,
        "slew_fall_v_per_us": parameters["SLEW_FALL"] * 1e3,
        "pole_mhz": parameters["POLE_FREQUENCY"] * 1e3 / (2 * math.pi),
        "damping": parameters["DAMPING"],
        "wake_time_ns": parameters["WAKE_TIME"],
        "core_settle_rise_ns": checks["core_settle_rise_ns"],
        "core_settle_fall_ns": checks["core_settle_fall_ns"],
    }
    readout.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
