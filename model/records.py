"""Long runs of the fitted model, on the fits that model bench runs left in their folders."""

import argparse
import sys
from pathlib import Path

import numpy as np

from measure import waveform
from model import characterise, icarus

SLOTS = icarus.SLOTS
SLOT_NS = 50
REFERENCE = 0.9


def parameter_file(run):
    path = Path(run) / "fit" / characterise.PARAMETER_FILE
    if not path.is_file():
        raise icarus.ModelRunError(f"no fitted parameters in {path}")
    return path


def linearity(runs, step_mv):
    levels = np.round(np.arange(0.9, 1.3 + step_mv * 1e-3 / 2, step_mv * 1e-3), 6)
    frames = []
    for first in range(0, levels.size, SLOTS):
        chunk = list(levels[first:first + SLOTS])
        frames.append((SLOT_NS, len(chunk), REFERENCE, chunk + [REFERENCE] * (SLOTS - len(chunk))))
    summary = []
    for run in runs:
        corner = Path(run).name
        folder = Path(run) / "records"
        program = icarus.compile_bench(folder, parameter_file(run))
        table, _ = icarus.run(program, folder, "linearity", frames)
        read, settled = table[:, 2], table[:, 3]
        line = read[0] + (levels - levels[0]) * (read[-1] - read[0]) / (levels[-1] - levels[0])
        print(f"model at {corner}: {levels.size} inputs every {step_mv:g} mV from 0.9 to 1.3 V, "
              f"in_ref at 0.9 V, read 35 ns into 50 ns slots")
        print(f"{'input V':>9} {'read mV':>10} {'from line uV':>13} {'unsettled uV':>13}")
        for level, value, straight, final in zip(levels, read, line, settled):
            print(f"{level:9.3f} {value * 1e3:10.4f} {(value - straight) * 1e6:13.2f} "
                  f"{(value - final) * 1e6:13.4f}")
        figures = {
            "inl_pct": waveform.endpoint_inl_percent(levels, read),
            "static_inl_pct": waveform.endpoint_inl_percent(levels, settled),
            "inl_mv": float(np.max(np.abs(read - line))) * 1e3,
            "gain": float((read[-1] - read[0]) / (levels[-1] - levels[0])),
            "unsettled_mv": float(np.max(np.abs(read - settled))) * 1e3,
        }
        for name, value in figures.items():
            print(f"model {corner} {name} = {value:.6g}")
        summary.append((corner, figures))
        print()
    print("model linearity by corner")
    names = list(summary[0][1])
    print(f"{'corner':>8} " + " ".join(f"{name:>15}" for name in names))
    for corner, figures in summary:
        print(f"{corner:>8} " + " ".join(f"{figures[name]:15.6g}" for name in names))


def frames(run, count, seed, step_ns):
    corner = Path(run).name
    folder = Path(run) / "records"
    generator = np.random.default_rng(seed)
    stimulus = [(SLOT_NS, SLOTS, REFERENCE, generator.uniform(0.9, 1.3, SLOTS)) for _ in range(count)]
    program = icarus.compile_bench(folder, parameter_file(run), step=step_ns)
    table, _ = icarus.run(program, folder, "frames", stimulus)
    error = (table[:, 2] - table[:, 3]).reshape(count, SLOTS) * 1e3
    print(f"model at {corner}: {count} frames of inputs drawn evenly from 0.9 to 1.3 V (seed {seed}), "
          f"in_ref at 0.9 V, model step {step_ns:g} ns")
    print("error of each slot's read 35 ns into its 50 ns slot against the model's own settled level")
    print(f"{'slot':>5} {'worst mV':>12} {'sigma mV':>12} {'mean mV':>12}")
    for slot in range(SLOTS):
        column = error[:, slot]
        print(f"{slot:5d} {waveform.worst(column):12.4g} {waveform.spread(column):12.4g} "
              f"{column.mean():12.4g}")
    print(f"model {corner} frames_worst_mv = {waveform.worst(error.ravel()):.6g}")
    print(f"model {corner} frames_sigma_mv = {waveform.spread(error.ravel()):.6g}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    commands = parser.add_subparsers(dest="record", required=True)
    sweep = commands.add_parser("linearity")
    sweep.add_argument("runs", nargs="+")
    sweep.add_argument("--step-mv", type=float, default=5.0)
    random_frames = commands.add_parser("frames")
    random_frames.add_argument("run")
    random_frames.add_argument("--count", type=int, default=3000)
    random_frames.add_argument("--seed", type=int, default=1)
    random_frames.add_argument("--step-ns", type=float, default=0.05)
    arguments = parser.parse_args(argv)
    try:
        if arguments.record == "linearity":
            linearity(arguments.runs, arguments.step_mv)
        else:
            frames(arguments.run, arguments.count, arguments.seed, arguments.step_ns)
    except (icarus.ModelRunError, waveform.MeasureError) as error:
        print(f"model record failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
