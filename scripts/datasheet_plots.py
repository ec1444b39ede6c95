"""Draw the datasheet's curves from the run folders of one sign-off run.

usage: python3 scripts/datasheet_plots.py BUILD_SIGNOFF OUT_DIR RUN_NAME

BUILD_SIGNOFF is the build/signoff folder of a run of both configurations, and RUN_NAME
(for example "CI of 1a2b3c4") is printed on every plot.
"""

import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import raw, readout, waveform  # noqa: E402

CORNERS = {"tt": 1.8, "ss_cold": 1.7, "ff_hot": 1.9}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def use_corner(name):
    os.environ["SIGNOFF_VDDD"] = str(CORNERS[name])
    os.environ["SIGNOFF_VDD"] = str(CORNERS[name])


def run_folder(path):
    if not path.is_dir():
        raise OSError(f"no run folder {path}")
    return path


def finish(figure, axes, title, run, path):
    axes.set_title(f"{title}\n{run}", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def settling(spec, out, run):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for cload, style in (("10p", "-"), ("20p", "--")):
        for corner in CORNERS:
            folder = run_folder(spec / "settle" / f"{corner}_cload_{cload}")
            use_corner(corner)
            plot = raw.read(folder / "settle.raw")
            edge = readout.logic_edges(plot, readout.select(plot, 2))[0]
            t = plot["time"] - edge
            diff = readout.differential(plot)
            final = waveform.sample(plot["time"], diff, edge + 195e-9)[0]
            window = (t > -2e-9) & (t < 40e-9)
            axes.plot(t[window] * 1e9, (diff[window] - final) * 1e3, style, lw=1,
                      color=COLOURS[corner], label=f"{corner}, {cload}F")
    axes.axhspan(-2, 2, color="grey", alpha=0.2, label="2 mV band")
    axes.set_ylim(-20, 20)
    axes.set_xlabel("time after the select edge (ns)")
    axes.set_ylabel("error of out_sig - out_ref (mV)")
    axes.legend(fontsize=7, ncol=2)
    finish(figure, axes, "Settling of a 0.4 V step between neighbouring channels", run,
           out / "datasheet_settling.png")


def linearity(spec, out, run):
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    inputs = 0.9 + 0.4 * np.arange(readout.SLOTS) / (readout.SLOTS - 1)
    for corner in CORNERS:
        folder = run_folder(spec / "inl" / corner)
        use_corner(corner)
        read = readout.read_frame(raw.read(folder / "inl.raw"), 0)
        line = read[0] + (read[-1] - read[0]) * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
        axes.plot(inputs, (read - line) / (read[-1] - read[0]) * 100, "o-", ms=3,
                  color=COLOURS[corner], label=corner)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("deviation from end-point line (% of span)")
    axes.legend(fontsize=8)
    finish(figure, axes, "Integral nonlinearity, evenly spaced frame", run,
           out / "datasheet_inl.png")


def wake(spec, out, run):
    figure, axes = plt.subplots(figsize=(6.4, 3.2))
    for corner in CORNERS:
        folder = run_folder(spec / "wake" / corner)
        use_corner(corner)
        for name, style in (("wake_low.raw", "-"), ("wake_high.raw", "--")):
            plot = raw.read(folder / name)
            trigger = readout.logic_edges(plot, "v(trig)")[0]
            t = plot["time"] - trigger
            window = t < 900e-9
            bus = "buses from vss" if "low" in name else "buses from vdd"
            axes.plot(t[window] * 1e9, readout.differential(plot)[window] * 1e3, style, lw=1,
                      color=COLOURS[corner], label=f"{corner}, {bus}")
    axes.set_xlabel("time after the trigger (ns)")
    axes.set_ylabel("out_sig - out_ref (mV)")
    axes.legend(fontsize=7)
    finish(figure, axes, "Wake-up from power-down, first frame", run, out / "datasheet_wake.png")


def loop_gain(spec, out, run):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    for corner in CORNERS:
        folder = run_folder(spec / "stability" / f"{corner}_cload_20p")
        plot = raw.read(folder / "stability.raw")
        frequency = np.real(plot["frequency"])
        gain.semilogx(frequency, np.real(plot["lgdb"]), color=COLOURS[corner], label=corner)
        phase.semilogx(frequency, np.real(plot["lgph"]), color=COLOURS[corner])
    gain.set_ylabel("loop gain (dB)")
    gain.axhline(0, color="grey", lw=0.8)
    gain.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3)
    finish(figure, gain, "Signal buffer loop gain, extracted core, 20 pF", run,
           out / "datasheet_loop_gain.png")


def timing(spec, out, run):
    use_corner("tt")
    plot = raw.read(spec / "frame" / "tt" / "frame.raw")
    t = plot["time"]
    trigger = readout.logic_edges(plot, "v(trig)")[1]
    window = (t > trigger - 100e-9) & (t < trigger + 1050e-9)
    traces = [("clk", "v(clk)"), ("trig", "v(trig)"), ("wake", "v(wake)"), ("smp", "v(xdut.smp)"),
              ("sel_ref", "v(xdut.sel_ref)"), ("sel[0]", "v(xdut.sel0)"), ("sel[1]", "v(xdut.sel1)"),
              ("sel[2]", "v(xdut.sel2)"), ("sel[15]", "v(xdut.sel15)"), ("busy", "v(busy)"),
              ("valid", "v(valid)"), ("token_out", "v(token_out)")]
    figure, axes = plt.subplots(figsize=(7.2, 4.6))
    for row, (label, vector) in enumerate(traces):
        level = len(traces) - row
        axes.plot((t[window] - trigger) * 1e9, level + 0.7 * plot[vector][window] / 1.8, lw=0.8,
                  color="black")
        axes.text(-140, level + 0.2, label, fontsize=7, ha="right")
    diff = readout.differential(plot)[window]
    axes.plot((t[window] - trigger) * 1e9, -1.2 + (diff - diff.min()) / np.ptp(diff) * 1.6, lw=0.8,
              color="tab:blue")
    axes.text(-140, -0.6, "out_sig - out_ref", fontsize=7, ha="right", color="tab:blue")
    axes.set_yticks([])
    axes.set_xlim(-100, 1050)
    axes.set_xlabel("time after the trigger (ns)")
    finish(figure, axes, "Awake frame at 20 MHz, tt", run, out / "datasheet_timing.png")


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip().splitlines()[2])
    base, out, run = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    spec = base / "kumux" / "spec"
    core = base / "kumux_core" / "spec"
    try:
        settling(spec, out, run)
        linearity(spec, out, run)
        wake(spec, out, run)
        loop_gain(core, out, run)
        timing(spec, out, run)
    except (raw.RawFileError, waveform.MeasureError, KeyError, IndexError, OSError) as error:
        sys.exit(f"datasheet plots: {error!r}")


if __name__ == "__main__":
    main()
