import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/sequencer/kumux_sequencer.v"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow/run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def kept_netlist(skip=(), swap=None, clock_cells=(), gate_clock="clk"):
    """Kept cells as the flow writes them, the clock gate on gate_clock, clock_cells ahead of it."""
    lines = ["module kumux_sequencer (clk);", " input clk;"]
    for name, cell in run_flow.KEPT_CELLS.items():
        if name in skip:
            continue
        if swap and name == swap[0]:
            cell = swap[1]
        escaped = f"\\{name} " if "[" in name else name
        if name == "clock_gate":
            lines.append(f" {cell} {escaped} (.CLK({gate_clock}),\n    .GATE(a),\n    .GCLK(gated_clk));")
        else:
            lines.append(f" {cell} {escaped} (.A(a),\n    .X(x));")
    lines.append(" sky130_fd_sc_hd__clkbuf_8 clkbuf_0_gated_clk (.A(gated_clk), .X(clknet_0_gated_clk));")
    lines.append(" sky130_fd_sc_hd__dfrtp_1 _100_ (.CLK(clknet_0_gated_clk), .D(a), .Q(q), .RESET_B(r));")
    lines += [f" {line}" for line in clock_cells]
    lines.append("endmodule")
    return "\n".join(lines)


WILDCARD_DEF = """SPECIALNETS 2 ;
    - VDD ( PIN VDD ) ( * VPB ) ( * VPWR ) + USE POWER
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 5520 2720 ) ( 60720 2720 ) ;
    - VSS ( PIN VSS ) ( * VNB ) ( * VGND ) + USE GROUND ;
END SPECIALNETS
"""


def listed_def(skip=()):
    names = [name.replace("[", "\\[").replace("]", "\\]") for name in run_flow.KEPT_CELLS
             if name not in skip]
    vdd = " ".join(f"( {name} VPWR ) ( {name} VPB )" for name in names)
    vss = " ".join(f"( {name} VGND ) ( {name} VNB )" for name in names)
    return f"SPECIALNETS 2 ;\n    - VDD ( PIN VDD ) {vdd} + USE POWER ;\n" \
           f"    - VSS ( PIN VSS ) {vss} + USE GROUND ;\nEND SPECIALNETS\n"


REPORT_LOG = """read_liberty -corner slow /kit/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast /kit/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db results/6_1_fill.odb
"""


def fake_run(tmp_path, netlist=None, sdc=None, report=None, final=None, routing=None, layout=None):
    stage = run_flow.STAGE
    files = {
        f"results/{stage}/6_final.def": layout if layout is not None else WILDCARD_DEF,
        f"results/{stage}/6_final.v": netlist if netlist is not None else kept_netlist(),
        f"results/{stage}/6_final.sdc": sdc if sdc is not None
        else "create_clock -name clk -period 25.0000 [get_ports {clk}]\n"
             "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n",
        f"reports/{stage}/6_finish.rpt": report if report is not None
        else "Corner: slow\nworst slack max 1.65\nCorner: fast\n",
        f"logs/{stage}/6_report.json": json.dumps(final if final is not None else {
            "finish__timing__setup__ws": 1.65187, "finish__timing__hold__ws": 0.126893}),
        f"logs/{stage}/5_2_route.json": json.dumps(routing if routing is not None else {
            "detailedroute__route__drc_errors": 0}),
        f"results/{stage}/6_final.spef": "*SPEF \"IEEE 1481-1998\"\n",
        f"logs/{stage}/6_report.log": REPORT_LOG,
    }
    for name, text in files.items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


def test_all_kept_cells_found():
    instances = run_flow.netlist_instances(kept_netlist())
    assert len(instances) == 37
    assert run_flow.missing_kept_cells(instances) == []


def test_removed_and_resized_cells_reported():
    text = kept_netlist(skip=["g_select[7].select_delay"],
                        swap=("smp_driver", "sky130_fd_sc_hd__buf_12"))
    missing = run_flow.missing_kept_cells(run_flow.netlist_instances(text))
    assert missing == ["g_select[7].select_delay", "smp_driver"]


def test_project_netlist_holds_kept_cells():
    assert NETLIST.is_file(), "run make sequencer first"
    instances = run_flow.netlist_instances(NETLIST.read_text())
    assert run_flow.missing_kept_cells(instances) == []


def test_supply_pins_listed_or_wildcard():
    for text in (WILDCARD_DEF, listed_def()):
        assert run_flow.unpowered_kept_cells(run_flow.supply_connections(text)) == []


def test_unpowered_cell_reported():
    connections = run_flow.supply_connections(listed_def(skip=["smp_driver"]))
    assert run_flow.unpowered_kept_cells(connections) == ["smp_driver"]


def test_figures_read(tmp_path):
    assert run_flow.read_results(fake_run(tmp_path)) == {
        "setup": 1.65187, "hold": 0.126893, "violations": 0, "on_clock": [], "sinks": ["clock_gate"],
        "period": 25.0}


def test_constraints_without_clock_fail(tmp_path):
    with pytest.raises(run_flow.FlowError, match="no clock"):
        run_flow.read_results(fake_run(tmp_path, sdc="set_timing_derate -early 0.9500\n"
                                                       "set_timing_derate -late 1.0500\n"))


def test_flow_liberty_read():
    assert [corner for corner, _ in run_flow.flow_liberty(REPORT_LOG)] == ["slow", "fast"]
    with pytest.raises(run_flow.FlowError, match="corner fast"):
        run_flow.flow_liberty(REPORT_LOG.splitlines()[0])


def output_timing_log(skip=(), late=2.8, early=0.6, setup=1.65187, hold=0.126893):
    lines = [f"worst max slow _191_/Q wake_reg wake {setup}",
             "worst min slow _198_/Q reset_sync_n _192_/RESET_B 0.38",
             "worst max fast _191_/Q wake_reg wake 3.9",
             f"worst min fast _198_/Q reset_sync_n trigger_latch/RESET_B {hold}"]
    for check in ("max", "min"):
        for corner in ("slow", "fast"):
            for number, port in enumerate(run_flow.ANALOGUE_OUTPUTS):
                if (check, corner, port) in skip:
                    continue
                arrival = (late if check == "max" else early) + (0.01 * number if check == "min" else 0)
                lines.append(f"output {check} {corner} {port} {arrival} _1{number:02d}_/Q")
    lines.append("end of output timing")
    return "\n".join(lines) + "\n"


def test_output_timing_read():
    worst, outputs = run_flow.parse_output_timing(output_timing_log())
    assert worst[("max", "slow")] == {"start": "_191_/Q", "net": "wake_reg", "end": "wake", "slack": 1.65187}
    assert outputs[("min", "fast", "smp")]["arrival"] == 0.6
    assert run_flow.timing_summary(worst, outputs, 1.65187, 0.126893) == ("smp", "smp")


@pytest.mark.parametrize("text", [
    output_timing_log().replace("end of output timing\n", ""),
    output_timing_log(skip=[("max", "slow", "sel[7]")]),
    output_timing_log().replace("output min fast wake 0.78 _118_/Q", "output min fast wake none"),
    output_timing_log().replace("worst min fast _198_/Q reset_sync_n trigger_latch/RESET_B 0.126893",
                                "worst min fast none"),
    output_timing_log().replace("wake_reg wake 1.65187", "wake 1.65187"),
])
def test_incomplete_output_timing_fails(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_output_timing(text)


def test_rerun_must_agree_with_the_flow():
    worst, outputs = run_flow.parse_output_timing(output_timing_log(setup=1.7))
    with pytest.raises(run_flow.FlowError, match="worst max slack"):
        run_flow.timing_summary(worst, outputs, 1.65187, 0.126893)


def test_free_clock_without_cells():
    on_clock, sinks = run_flow.free_clock_cells(kept_netlist())
    assert on_clock == []
    assert sinks == ["clock_gate"]


def test_cells_on_free_clock_counted():
    # a tree and a delay buffer ahead of the clock gate and a flop, and a clock load with no output
    cells = ["sky130_fd_sc_hd__clkbuf_8 delaybuf_0_clk (.A(clk), .X(delaynet_0_clk));",
             "sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(delaynet_0_clk), .X(clknet_0_clk));",
             "sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_0_clk));",
             "sky130_fd_sc_hd__dfrtp_1 _196_ (.CLK(clknet_0_clk), .D(a), .Q(q2), .RESET_B(r));"]
    on_clock, sinks = run_flow.free_clock_cells(kept_netlist(clock_cells=cells, gate_clock="clknet_0_clk"))
    assert on_clock == ["clkbuf_0_clk", "clkload0", "delaybuf_0_clk"]
    assert sinks == ["_196_", "clock_gate"]


def test_gated_clock_tree_not_counted():
    # the gated clock's tree and load sit behind the clock gate's clock pin
    cells = ["sky130_fd_sc_hd__clkinv_2 clkload1 (.A(clknet_0_gated_clk));"]
    assert run_flow.free_clock_cells(kept_netlist(clock_cells=cells))[0] == []


def test_clock_gate_off_the_free_clock_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_results(fake_run(tmp_path, netlist=kept_netlist(gate_clock="other")))


@pytest.mark.parametrize("metrics", [{}, {"finish__timing__setup__ws": 1.0},
                                     {"finish__timing__setup__ws": 1e30, "finish__timing__hold__ws": 0.1},
                                     {"finish__timing__setup__ws": "1.0", "finish__timing__hold__ws": 0.1}])
def test_unmeasured_slack_fails(tmp_path, metrics):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_results(fake_run(tmp_path, final=metrics))


@pytest.mark.parametrize("change", [
    {"routing": {}},
    {"netlist": kept_netlist(skip=["clock_gate"])},
    {"sdc": "set_timing_derate -late 1.0500\n"},
    {"report": "Corner: slow\n"},
    {"layout": listed_def(skip=["clock_gate"])},
    {"layout": "COMPONENTS 0 ;\nEND COMPONENTS\n"},
])
def test_incomplete_run_fails(tmp_path, change):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_results(fake_run(tmp_path, **change))


def test_missing_report_fails(tmp_path):
    fake_run(tmp_path)
    (tmp_path / "reports" / run_flow.STAGE / "6_finish.rpt").unlink()
    with pytest.raises(run_flow.FlowError):
        run_flow.read_results(tmp_path)


def test_failed_flow_prints_no_figure(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flow/run_flow.py"), str(tmp_path / "run")],
                            env=dict(os.environ, FLOW_HOME=str(tmp_path)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert " = " not in result.stdout
