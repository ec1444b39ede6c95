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

# the outputs bounded by their own clock-to-output delay, and the corners that give its extremes
ANALOGUE_OUTPUTS = ("smp", *(f"sel[{k}]" for k in range(16)), "sel_ref", "wake")
LATE_CORNER, EARLY_CORNER = "slow", "fast"
OUTPUT_TIMING = ROOT / "flow/output_timing.tcl"
# the second timing run must give the flow's own worst slacks, which the metrics round to 1 ps
SLACK_AGREEMENT = 0.001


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


def clock_period(constraints):
    match = re.search(r"create_clock\s[^\n]*-period\s+([0-9.]+)", constraints)
    if not match:
        raise FlowError("the final constraints create no clock with a period")
    return float(match.group(1))


def flow_liberty(report_log):
    """The corners and Liberty files that the flow's final report read, in its order."""
    pairs = re.findall(r"^read_liberty -corner (\S+) (\S+)$", report_log, re.MULTILINE)
    corners = [corner for corner, _ in pairs]
    for corner in CORNERS:
        if corner not in corners:
            raise FlowError(f"the final report read no Liberty for corner {corner}")
    return pairs


def parse_output_timing(text):
    """Worst paths by check and corner, and each bounded output's arrival by check and corner."""
    if "end of output timing" not in text:
        raise FlowError("the timing rerun did not reach its end")
    worst, outputs = {}, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("worst", "output"):
            continue
        if fields[-1] == "none":
            raise FlowError(f"the timing rerun found no path for: {' '.join(fields[1:-1])}")
        if fields[0] == "worst":
            if len(fields) != 7:
                raise FlowError(f"unreadable worst path line: {line}")
            check, corner, start, net, end, slack = fields[1:]
            worst[(check, corner)] = {"start": start, "net": net, "end": end, "slack": float(slack)}
        else:
            if len(fields) != 6:
                raise FlowError(f"unreadable output line: {line}")
            check, corner, port, arrival, start = fields[1:]
            outputs[(check, corner, port)] = {"arrival": float(arrival), "start": start}
    for check in ("max", "min"):
        for corner in CORNERS:
            if (check, corner) not in worst:
                raise FlowError(f"the timing rerun gave no worst {check} path at corner {corner}")
            for port in ANALOGUE_OUTPUTS:
                if (check, corner, port) not in outputs:
                    raise FlowError(f"the timing rerun gave no {check} delay to {port} at corner {corner}")
    return worst, outputs


def output_timing(paths):
    """Time the final netlist again on its parasitics, with the flow's Liberty and constraints."""
    sta = shutil.which("sta")
    if sta is None:
        raise FlowError("sta not found on PATH")
    liberty = flow_liberty(paths["report log"].read_text())
    env = dict(os.environ,
               TIMING_LIBERTY=" ".join(f"{corner} {path}" for corner, path in liberty),
               TIMING_NETLIST=str(paths["final netlist"]), TIMING_TOP="kumux_sequencer",
               TIMING_SPEF=str(paths["final parasitics"]), TIMING_SDC=str(paths["final constraints"]),
               TIMING_OUTPUTS=" ".join(ANALOGUE_OUTPUTS))
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(OUTPUT_TIMING)], env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (paths["final report"].parent / "output_timing.log").write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-10:])
        raise FlowError(f"the timing rerun exited with {result.returncode}:\n{tail}")
    return parse_output_timing(result.stdout)


def timing_summary(worst, outputs, setup, hold):
    """Check the rerun against the flow's slacks and take the clock-to-output extremes."""
    for check, slack in (("max", setup), ("min", hold)):
        rerun = min(worst[(check, corner)]["slack"] for corner in CORNERS)
        if abs(rerun - slack) > SLACK_AGREEMENT:
            raise FlowError(f"the timing rerun gives a worst {check} slack of {rerun:.4f} ns, "
                            f"the flow's metrics {slack:.4f} ns")
    latest = max(ANALOGUE_OUTPUTS, key=lambda port: outputs[("max", LATE_CORNER, port)]["arrival"])
    earliest = min(ANALOGUE_OUTPUTS, key=lambda port: outputs[("min", EARLY_CORNER, port)]["arrival"])
    return latest, earliest


def result_paths(work):
    return {
        "final netlist": work / "results" / STAGE / "6_final.v",
        "final constraints": work / "results" / STAGE / "6_final.sdc",
        "final DEF": work / "results" / STAGE / "6_final.def",
        "final parasitics": work / "results" / STAGE / "6_final.spef",
        "final report": work / "reports" / STAGE / "6_finish.rpt",
        "final metrics": work / "logs" / STAGE / "6_report.json",
        "routing metrics": work / "logs" / STAGE / "5_2_route.json",
        "report log": work / "logs" / STAGE / "6_report.log",
    }


def read_results(work):
    paths = result_paths(work)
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
    period = clock_period(constraints)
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
    return {"setup": setup, "hold": hold, "violations": int(violations), "on_clock": on_clock,
            "sinks": sinks, "period": period}


def run_flow(work):
    netlist = ROOT / "build/sequencer/kumux_sequencer.v"
    if not netlist.is_file():
        raise FlowError(f"{netlist} is missing, run make sequencer first")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD-flow-scripts flow folder")

    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    # the flow's own make must not join the job server of a make -j that called it, whose
    # parallel jobs stop it at a missing floorplan target
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(NUM_CORES="2", WORK_HOME=str(work), SEQUENCER_NETLIST=str(netlist))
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
        results = read_results(work)
        worst, outputs = output_timing(result_paths(work))
        latest, earliest = timing_summary(worst, outputs, results["setup"], results["hold"])
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: all {len(KEPT_CELLS)} kept cells are in the final netlist and on VDD and VSS")
    print(f"flow: {FREE_CLOCK} reaches {len(results['sinks'])} clock pins: {', '.join(results['sinks'])}")
    print(f"flow: cells on {FREE_CLOCK} ahead of them: {', '.join(results['on_clock']) or 'none'}")
    for check, name in (("max", "setup"), ("min", "hold")):
        for corner in CORNERS:
            path = worst[(check, corner)]
            print(f"flow: worst {name} path at a {results['period']:g} ns clock, {corner} corner: "
                  f"{path['start']} (net {path['net']}) to {path['end']}, slack {path['slack']:.4f} ns")
    for corner in CORNERS:
        late = max(outputs[("max", corner, port)]["arrival"] for port in ANALOGUE_OUTPUTS)
        early = min(outputs[("min", corner, port)]["arrival"] for port in ANALOGUE_OUTPUTS)
        print(f"flow: clock to smp, sel[15:0], sel_ref and wake: {early:.4f} to {late:.4f} ns at the "
              f"{corner} corner")
    late = outputs[("max", LATE_CORNER, latest)]
    early = outputs[("min", EARLY_CORNER, earliest)]
    print(f"flow: latest output {latest} from {late['start']} at the {LATE_CORNER} corner, "
          f"earliest {earliest} from {early['start']} at the {EARLY_CORNER} corner")
    print(f"setup_slack_ns = {results['setup']:.4f}")
    print(f"hold_slack_ns = {results['hold']:.4f}")
    print(f"route_violations = {results['violations']}")
    print(f"free_clock_cells = {len(results['on_clock'])}")
    print(f"clock_to_output_max_ns = {late['arrival']:.4f}")
    print(f"clock_to_output_min_ns = {early['arrival']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
