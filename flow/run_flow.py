#!/usr/bin/env python3
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
from collections import deque
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGE = "sky130hd/kumux_sequencer/base"
CORNERS = ("slow", "fast")

KEPT_CELLS = {
    **{f"g_select[{k}].select_delay": "sky130_fd_sc_hd__dlygate4sd1_1" for k in range(16)},
    **{f"g_select[{k}].select_or": "sky130_fd_sc_hd__or2_1" for k in range(16)},
    "smp_driver": "sky130_fd_sc_hd__buf_8",
    "wake_driver": "sky130_fd_sc_hd__buf_4",
    "clock_gate": "sky130_fd_sc_hd__dlclkp_1",
}

INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\(", re.MULTILINE)
SUPPLY_PINS = {"VDD": ("VPWR", "VPB"), "VSS": ("VGND", "VNB")}
# a clock ends at a flop's, latch's or clock gate's clock pin; any other cell it reaches is on it
CLOCK_PINS = {"CLK", "GATE", "GATE_N"}
FREE_CLOCK = "clk"
DERATES = ("set_timing_derate -early 0.95", "set_timing_derate -late 1.05")


class FlowError(Exception):
    pass


def netlist_instances(text):
    return {name.lstrip("\\"): cell for cell, name in INSTANCE.findall(text)}


def missing_kept_cells(instances):
    return sorted(name for name, cell in KEPT_CELLS.items() if instances.get(name) != cell)


def supply_connections(def_text):
    match = re.search(r"^SPECIALNETS.*?^END SPECIALNETS", def_text, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError("no SPECIALNETS in the final DEF")
    connections = {}
    for net in re.split(r"^\s*- ", match.group(0), flags=re.MULTILINE)[1:]:
        name = net.split()[0]
        pins = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", net)
        connections[name] = {(instance.replace("\\", ""), pin) for instance, pin in pins}
    return connections


def unpowered_kept_cells(connections):
    unpowered = set()
    for net, pins in SUPPLY_PINS.items():
        connected = connections.get(net, set())
        for name in KEPT_CELLS:
            # DEF writes ( * PIN ) once every instance's pin is on the net
            if any((name, pin) not in connected and ("*", pin) not in connected for pin in pins):
                unpowered.add(name)
    return sorted(unpowered)


def netlist_reader():
    spec = importlib.util.spec_from_file_location("verilog_to_spice", ROOT / "scripts/verilog_to_spice.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def free_clock_cells(text, top="kumux_sequencer"):
    """Cells on the free-running clock between the port and its sinks, and the sinks it reaches.

    The walk starts at the clk port and goes through every cell whose input it meets,
    stopping at clock pins, so the gated clock's tree behind the clock gate is not counted.
    """
    reader = netlist_reader()
    try:
        ports, ranges, directions, instances, aliases = reader.parse_verilog(text, top)
    except reader.NetlistError as error:
        raise FlowError(f"cannot read the final netlist: {error}")
    if directions.get(FREE_CLOCK) != "input":
        raise FlowError(f"the final netlist has no input {FREE_CLOCK}")
    nets = reader.NetNames(ports, ranges)
    for left, right in aliases:
        nets.join(left, right)
    loads = {}
    for cell, name, pins in instances:
        for pin, net in pins.items():
            if pin not in reader.OUTPUT_PINS:
                loads.setdefault(nets.node(net), []).append((name, cell, pin))

    on_clock, sinks = [], []
    seen = {nets.node((FREE_CLOCK, None))}
    queue = deque(seen)
    outputs = {name: [net for pin, net in pins.items() if pin in reader.OUTPUT_PINS]
               for cell, name, pins in instances}
    while queue:
        for name, cell, pin in loads.get(queue.popleft(), []):
            if pin in CLOCK_PINS:
                sinks.append(name)
                continue
            if name in on_clock:
                continue
            on_clock.append(name)
            for net in outputs[name]:
                node = nets.node(net)
                if node not in seen:
                    seen.add(node)
                    queue.append(node)
    if "clock_gate" not in sinks:
        raise FlowError(f"the clock gate is not reached from {FREE_CLOCK} in the final netlist")
    return sorted(on_clock), sorted(sinks)


def metric(metrics, key):
    value = metrics.get(key)
    # OpenSTA gives an unconstrained design a slack near 1e30
    if not isinstance(value, (int, float)) or isinstance(value, bool) or abs(value) >= 1e20:
        raise FlowError(f"no measured {key} in the flow's metrics")
    return value


def read_results(work):
    paths = {
        "final netlist": work / "results" / STAGE / "6_final.v",
        "final constraints": work / "results" / STAGE / "6_final.sdc",
        "final DEF": work / "results" / STAGE / "6_final.def",
        "final report": work / "reports" / STAGE / "6_finish.rpt",
        "final metrics": work / "logs" / STAGE / "6_report.json",
        "routing metrics": work / "logs" / STAGE / "5_2_route.json",
    }
    for what, path in paths.items():
        if not path.is_file():
            raise FlowError(f"the flow left no {what} ({path})")

    final_netlist = paths["final netlist"].read_text()
    missing = missing_kept_cells(netlist_instances(final_netlist))
    if missing:
        raise FlowError("kept cells lost or changed in the final netlist: " + ", ".join(missing))
    unpowered = unpowered_kept_cells(supply_connections(paths["final DEF"].read_text()))
    if unpowered:
        raise FlowError("kept cells without supply connections: " + ", ".join(unpowered))

    constraints = re.sub(r"\s+", " ", paths["final constraints"].read_text())
    for derate in DERATES:
        if not re.search(re.escape(derate) + r"0*\b", constraints):
            raise FlowError(f"the final constraints lost '{derate}'")

    report = paths["final report"].read_text()
    for corner in CORNERS:
        if not re.search(rf"^Corner: {corner}$", report, re.MULTILINE):
            raise FlowError(f"the final report does not cover corner {corner}")

    # the finish stage times every corner of the session on the extracted parasitics
    final = json.loads(paths["final metrics"].read_text())
    setup = metric(final, "finish__timing__setup__ws")
    hold = metric(final, "finish__timing__hold__ws")
    routing = json.loads(paths["routing metrics"].read_text())
    violations = metric(routing, "detailedroute__route__drc_errors")
    if violations != int(violations):
        raise FlowError(f"violation count {violations} is not a whole number")
    on_clock, sinks = free_clock_cells(final_netlist)
    return setup, hold, int(violations), on_clock, sinks


def run_flow(work):
    netlist = ROOT / "build/sequencer/kumux_sequencer.v"
    if not netlist.is_file():
        raise FlowError(f"{netlist} is missing, run make sequencer first")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD-flow-scripts flow folder")

    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    env = dict(os.environ, NUM_CORES="2", WORK_HOME=str(work), SEQUENCER_NETLIST=str(netlist))
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk", "finish"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {work}/flow.log")


def main():
    run_folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not run_folder:
        print("usage: run_flow.py [RUN_FOLDER], by default $SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = Path(run_folder).resolve() / "orfs"

    try:
        run_flow(work)
        setup, hold, violations, on_clock, sinks = read_results(work)
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: all {len(KEPT_CELLS)} kept cells are in the final netlist and on VDD and VSS")
    print(f"flow: {FREE_CLOCK} reaches {len(sinks)} clock pins: {', '.join(sinks)}")
    print(f"flow: cells on {FREE_CLOCK} ahead of them: {', '.join(on_clock) or 'none'}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"free_clock_cells = {len(on_clock)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
