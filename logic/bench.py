"""Sequencer bench around the real-number model, and the reset test on the RTL and the gate netlists.

The reset test runs on the RTL, on Yosys's netlist synthesised here, and on the flow's final
netlist, which the build leaves in build/sequencer and the decks simulate.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# benches start in the project root
ROOT = Path.cwd()
RTL = ROOT / "rtl/kumux_sequencer.sv"
MODEL = ROOT / "model/kumux_model.sv"
LOGIC_BENCH = ROOT / "logic/kumux_logic_tb.sv"
RESET_BENCH = ROOT / "logic/kumux_reset_tb.sv"
ROUTED = ROOT / "build/sequencer/kumux_sequencer_routed.v"
PARAMS = "kumux_model_params.svh"

# Each mode in full at the default counts, whose lead-in counter takes its width from
# WAKE_CYCLES_FAST, and the frames that the wake count bears on with WAKE_CYCLES 16 beside a
# fast count of 4, so that the width must come from WAKE_CYCLES.
LOGIC_RUNS = (
    {"fast": False, "wake_cycles": 12, "wake_cycles_fast": 24, "wake_only": False},
    {"fast": False, "wake_cycles": 16, "wake_cycles_fast": 4, "wake_only": True},
    {"fast": True, "wake_cycles": 12, "wake_cycles_fast": 24, "wake_only": False},
)

LOGIC_SUMMARY = re.compile(r"^failed checks (\d+) of (\d+)$", re.M)
LOGIC_END = "end of logic bench"
RESET_SUMMARY = re.compile(r"^unknown outputs (\d+) after (\d+) resets, (\d+) states not reached$", re.M)
RESET_END = "end of reset test"


class BenchError(Exception):
    pass


def kit_models():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"kit cell model not found: {model}")
    return models


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def run(step, command, folder, **options):
    """Run one step with its output in folder/step.log, and return that output."""
    log = folder / f"{step}.log"
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, **options)
    log.write_text(" ".join(str(part) for part in command) + "\n\n" + result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise BenchError(f"{step} exited with {result.returncode} (see {log}):\n{tail}")
    return result.stdout


def fit_model(folder):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; the model fit simulates the blocks through it")
    if os.environ.get("SIGNOFF_CORNER", "tt") != "tt":
        raise BenchError(f"the model is fitted at tt, not at {os.environ['SIGNOFF_CORNER']}")
    out = folder / "model"
    run("fit", [sys.executable, "-m", "model.characterise", str(out)], folder)
    params = out / PARAMS
    if not params.is_file() or "`define KUMUX_MODEL_PARAMS" not in params.read_text():
        raise BenchError(f"the model fit wrote no KUMUX_MODEL_PARAMS in {params}")
    return out


def synthesise(folder):
    """The gate netlist by the project's own synthesis rule, into this run's folder."""
    out = folder / "sequencer"
    target = out / "kumux_sequencer.v"
    run("synth", ["make", "-s", "-f", "mk/sequencer.mk", f"SEQ_BUILD={out}", str(target)], folder)
    if not target.is_file():
        raise BenchError(f"synthesis wrote no {target}")
    return target


def compile_bench(step, folder, top, sources, options=()):
    image = folder / f"{step}.vvp"
    command = [tool("iverilog"), "-g2012", "-DFUNCTIONAL", *options, "-s", top, "-o", str(image),
               *[str(path) for path in kit_models() + list(sources)]]
    run(f"{step}.compile", command, folder)
    return image


def simulate(step, folder, image, plusargs=()):
    return run(step, [tool("vvp"), "-n", str(image), *plusargs], folder)


def parse_logic(log):
    """Failed and total checks of one logic bench run."""
    summary = LOGIC_SUMMARY.findall(log)
    if LOGIC_END not in log or len(summary) != 1:
        raise BenchError("the logic bench did not reach its end")
    failed, checks = (int(value) for value in summary[0])
    if checks == 0:
        raise BenchError("the logic bench made no check")
    return failed, checks


def parse_reset(log):
    """Unknown outputs, resets and states not reached of one reset test run."""
    summary = RESET_SUMMARY.findall(log)
    if RESET_END not in log or len(summary) != 1:
        raise BenchError("the reset test did not reach its end")
    unknown, resets, missed = (int(value) for value in summary[0])
    if resets == 0:
        raise BenchError("the reset test applied no reset")
    return unknown, resets, missed


def logic_bench(folder, params):
    failures = 0
    for run in LOGIC_RUNS:
        mode = "fast" if run["fast"] else "slow"
        count = run["wake_cycles_fast"] if run["fast"] else run["wake_cycles"]
        step = f"logic_{mode}_wake{count}"
        options = ["-DUNIT_DELAY=", f"-I{params}"]
        options += [f"-Pkumux_logic_tb.{name}={int(run[key])}" for name, key in (
            ("FAST", "fast"), ("WAKE_CYCLES", "wake_cycles"), ("WAKE_CYCLES_FAST", "wake_cycles_fast"),
            ("WAKE_ONLY", "wake_only"))]
        image = compile_bench(step, folder, "kumux_logic_tb", [RTL, MODEL, LOGIC_BENCH], options)
        failed, checks = parse_logic(simulate(step, folder, image))
        print(f"logic bench, {'40' if run['fast'] else '20'} MHz, WAKE_CYCLES {run['wake_cycles']}, "
              f"WAKE_CYCLES_FAST {run['wake_cycles_fast']}: {failed} of {checks} checks failed")
        failures += failed
    return failures


def reset_test(folder, netlist, routed):
    unknown_outputs = 0
    missed_states = 0
    for design, source in (("rtl", RTL), ("netlist", netlist), ("routed netlist", routed)):
        step = f"reset_{design.replace(' ', '_')}"
        image = compile_bench(step, folder, "kumux_reset_tb", [source, RESET_BENCH], ["-DUNIT_DELAY=#1"])
        for mode, mode_args in (("20 MHz", ()), ("40 MHz", ("+fast",))):
            for phase, phase_args in (("low", ()), ("high", ("+reset_in_high_phase",))):
                name = f"{step}_{'fast' if mode_args else 'slow'}_{phase}"
                log = simulate(name, folder, image, mode_args + phase_args)
                unknown, resets, missed = parse_reset(log)
                print(f"reset test on the {design}, {mode}, power-up reset with clk {phase}: "
                      f"{unknown} unknown outputs after {resets} resets, {missed} states not reached")
                unknown_outputs += unknown
                missed_states += missed
    return unknown_outputs, missed_states


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", type=Path, help="gate netlist to reset (default: synthesised here)")
    parser.add_argument("--routed", type=Path, default=ROUTED,
                        help="the flow's final netlist to reset (default: the build's, make sequencer)")
    parser.add_argument("--reset-only", action="store_true", help="the reset test alone, without the model")
    args = parser.parse_args(argv)

    try:
        if not RTL.is_file():
            raise BenchError(f"{RTL} not found; run from the project root")
        folder = args.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
        if folder is None:
            raise BenchError("no run folder: give --out or set SIGNOFF_DIR")
        folder = folder.resolve()
        folder.mkdir(parents=True, exist_ok=True)

        netlist = args.netlist.resolve() if args.netlist else synthesise(folder)
        for path in (netlist, args.routed):
            if not path.is_file():
                raise BenchError(f"gate netlist not found: {path}")
        unknown_outputs, missed_states = reset_test(folder, netlist, args.routed.resolve())

        if args.reset_only:
            if missed_states:
                raise BenchError(f"the reset test missed {missed_states} states")
            print(f"unknown_outputs = {unknown_outputs}")
            return 0

        # a reset test that never reached the state it resets from is a failed sequence check
        params = fit_model(folder)
        failures = logic_bench(folder, params) + missed_states
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
