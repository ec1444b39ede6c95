"""Runs of the real-number model in Icarus, through model/kumux_model_tb.sv."""

import re
import subprocess
from pathlib import Path

import numpy as np

from measure import raw

SOURCES = [Path(__file__).parent / "kumux_model.sv", Path(__file__).parent / "kumux_model_tb.sv"]
SLOTS = 16


class ModelRunError(Exception):
    pass


def compile_bench(folder, parameter_file, step=None):
    """The testbench compiled with the fitted parameters; step overrides the model's update interval."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(parameter_file).is_file():
        raise ModelRunError(f"no parameter file {parameter_file}")
    program = folder / "kumux_model_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(program)]
    if step is not None:
        command.append(f"-DMODEL_STEP={step}")
    command += [str(parameter_file)] + [str(source) for source in SOURCES]
    result = _run(command)
    if result.returncode != 0 or not program.is_file():
        raise ModelRunError(f"iverilog failed: {(result.stderr or result.stdout).strip()}")
    return program


def frame_line(slot_ns, count, reference, levels):
    levels = list(levels)
    if len(levels) != SLOTS or not 1 <= count <= SLOTS:
        raise ModelRunError(f"a frame needs {SLOTS} levels and 1 to {SLOTS} slots")
    return " ".join([f"{slot_ns:g}", str(count), f"{reference:.9g}"] + [f"{v:.9g}" for v in levels])


def run(program, folder, name, frames, waveform=False, dump_ns=0.05, logic_high=1.8, fast=False):
    """Read the frames; returns the samples (frame, slot, read, settled) and the waveform or None.

    frames holds (slot length in ns, slot count, in_ref, sixteen input levels). With fast the
    model runs in the 40 MHz mode, its hold and lead-in a 25 ns clock apart and each read
    17.5 ns into its slot.
    """
    folder = Path(folder)
    stimulus = folder / f"{name}_stimulus.txt"
    samples = folder / f"{name}_samples.txt"
    trace = folder / f"{name}_waveform.txt"
    stimulus.write_text("".join(frame_line(*frame) + "\n" for frame in frames))
    for stale in (samples, trace):
        stale.unlink(missing_ok=True)
    command = ["vvp", "-n", str(program), f"+stimulus={stimulus}", f"+samples={samples}"]
    if fast:
        command.append("+fast")
    if waveform:
        command += [f"+waveform={trace}", f"+dump_ns={dump_ns}"]
    result = _run(command)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    finished = re.search(r"model bench: (\d+) frames read", result.stdout)
    if result.returncode != 0 or not finished or int(finished.group(1)) != len(frames):
        raise ModelRunError(f"the model bench did not read all {len(frames)} frames, "
                            f"see {folder / (name + '.log')}")
    table = _table(samples, 4)
    expected = sum(frame[1] for frame in frames)
    if table.shape[0] != expected:
        raise ModelRunError(f"{samples}: {table.shape[0]} samples, {expected} expected")
    return table, (_plot(trace, logic_high) if waveform else None)


def _run(command):
    try:
        return subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelRunError(f"{command[0]} could not be started: {error}") from error


def _table(path, columns):
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelRunError(f"{path}: {error}") from error
    if table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise ModelRunError(f"{path}: expected {columns} finite columns")
    return table


def _plot(path, logic_high):
    """The waveform as a plot with the vector names of the whole-circuit benches."""
    table = _table(path, 5)
    selects = table[:, 4].astype(np.int64)
    data = {"time": table[:, 0] * 1e-9, "v(out_sig)": table[:, 1], "v(out_ref)": table[:, 2],
            "v(valid)": table[:, 3] * logic_high}
    for k in range(SLOTS):
        data[f"v(xdut.sel{k})"] = ((selects >> k) & 1) * logic_high
    return raw.Plot("kumux_model", "model waveform", list(data), data)
