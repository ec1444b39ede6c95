"""Slot timing and supply figures shared by the whole-circuit benches."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import raw, waveform

SAMPLE_DELAY = 35e-9
# the 40 MHz mode samples at the same 70 % of its 25 ns slot
FAST_SAMPLE_DELAY = 17.5e-9
SLOTS = 16

# every bench holds rst_n low until 100 ns; outputs can glitch while the supplies ramp
RESET_RELEASE = 100e-9


def run_file(name):
    """A file that the deck wrote into its run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise waveform.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder) / name


def supply(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise waveform.MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def logic_edges(plot, vector, edge="rise"):
    """Edges of a logic signal after the release of reset."""
    edges = waveform.crossings(plot["time"], plot[vector], 0.5 * supply("vddd"), edge)
    return edges[edges > RESET_RELEASE]


def select(plot, k):
    """The vector of select k: inside the whole circuit, or driven by a deck without the
    sequencer."""
    for name in (f"v(xdut.sel{k})", f"v(sel{k})"):
        if name in plot:
            return name
    raise waveform.MeasureError(f"the run saved no vector of sel{k}")


def slot_starts(plot, frame, count=SLOTS):
    """Start of the first count slots of the given frame (0 is the first frame in the record).

    Slot 0 starts when valid rises, since sel0 is already on through the
    lead-in. Every later slot starts at its own select edge.
    """
    rises = logic_edges(plot, "v(valid)")
    if len(rises) <= frame:
        raise waveform.MeasureError(f"frame {frame} never started: valid rose {len(rises)} times")
    start = rises[frame]
    falls = logic_edges(plot, "v(valid)", "fall")
    falls = falls[falls > start]
    stop = falls[0] if falls.size else np.inf
    starts = [start]
    for k in range(1, count):
        edges = logic_edges(plot, select(plot, k))
        inside = edges[(edges > start) & (edges < stop)]
        if inside.size == 0:
            raise waveform.MeasureError(f"sel{k} never rose in frame {frame}")
        starts.append(inside[0])
    return np.array(starts)


def differential(plot):
    return plot["v(out_sig)"] - plot["v(out_ref)"]


def read_frame(plot, frame, delay=SAMPLE_DELAY, count=SLOTS):
    """out_sig - out_ref at a fixed delay into the first count slots of one frame."""
    starts = slot_starts(plot, frame, count)
    return waveform.sample(plot["time"], differential(plot), starts + delay)


def average_power(plot, start, stop):
    """Mean power drawn from vdda and vddd between two times, in W."""
    t = plot["time"]
    window = (t >= start) & (t <= stop)
    if window.sum() < 2:
        raise waveform.MeasureError("power window holds fewer than two points")
    power = -(plot["i(vdda)"] * supply("vdd") + plot["i(vddd)"] * supply("vddd"))
    return float(np.trapezoid(power[window], t[window]) / (t[window][-1] - t[window][0]))


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure_figures, *raw_names):
    """Run a bench's measurement on its raw files and print its figures, or fail."""
    try:
        plots = [raw.read(run_file(name)) for name in raw_names]
        report(measure_figures(*plots))
    except (raw.RawFileError, waveform.MeasureError) as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
