import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT_SPICE = KIT / "spice/sky130_fd_sc_hd.spice"
KIT_MODELS = [KIT / "verilog/primitives.v", KIT / "verilog/sky130_fd_sc_hd.v"]
BENCH = ROOT / "tests/cases/sequencer_tb.sv"
RTL = ROOT / "rtl/kumux_sequencer.sv"
NETLIST = ROOT / "build/sequencer/kumux_sequencer.v"
ROUTED = ROOT / "build/sequencer/kumux_sequencer_routed.v"
SPICE = ROOT / "build/sequencer/kumux_sequencer.spice"

PORTS = (
    ["clk", "rst_n", "trig", "sleep", "fast", "smp"]
    + [f"sel{k}" for k in range(16)]
    + ["sel_ref", "wake", "valid", "busy", "token_out", "vddd", "vss"]
)
SUPPLY = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO"}


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.fixture(scope="session")
def built():
    tool("yosys")
    top = ["make"] if (ROOT / "Makefile").exists() else ["make", "-f", "mk/sequencer.mk"]
    result = subprocess.run(top + ["sequencer"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert NETLIST.exists() and ROUTED.exists() and SPICE.exists()
    return SPICE


def run_bench(tmp_path, sources, defines=(), parameters=()):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    for model in KIT_MODELS:
        assert model.exists(), f"kit model missing: {model}"

    image = tmp_path / "bench.vvp"
    command = [iverilog, "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "sequencer_tb", "-o", str(image)]
    command += [f"-D{d}" for d in defines]
    command += [f"-Psequencer_tb.{p}" for p in parameters]
    command += [str(m) for m in KIT_MODELS] + [str(s) for s in sources] + [str(BENCH)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr

    result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    summary = re.search(r"^(\d+) passed, (\d+) failed$", log, re.M)
    assert summary, log
    assert result.returncode == 0, log
    assert int(summary.group(2)) == 0 and int(summary.group(1)) > 0, log
    return log


@pytest.mark.parametrize("fast,wake_cycles,wake_cycles_fast",
                         [(0, 12, 24), (0, 5, 24), (1, 12, 24), (1, 12, 5)])
def test_rtl_bench(tmp_path, fast, wake_cycles, wake_cycles_fast):
    run_bench(tmp_path, [RTL],
              parameters=[f"FAST={fast}", f"WAKE={wake_cycles}", f"WAKE_FAST={wake_cycles_fast}"])


@pytest.mark.parametrize("fast", [0, 1], ids=["20MHz", "40MHz"])
@pytest.mark.parametrize("netlist", [NETLIST, ROUTED], ids=["synthesised", "routed"])
def test_netlist_bench(tmp_path, built, netlist, fast):
    run_bench(tmp_path, [netlist], defines=["NETLIST"], parameters=[f"FAST={fast}"])


def read_subckts(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def kit_pins():
    assert KIT_SPICE.exists(), f"kit netlist missing: {KIT_SPICE}"
    pins = {}
    for line in read_subckts(KIT_SPICE):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = [f for f in fields[2:] if "=" not in f]
    return pins


def verilog_connections():
    """Instance name -> {pin: module port} for pins tied to a port of the routed netlist."""
    text = ROUTED.read_text()
    connections = {}
    for match in re.finditer(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", text, re.M | re.S):
        name = re.sub(r"[^A-Za-z0-9_]", "_", match.group(2).lstrip("\\")).strip("_")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", match.group(3)):
            port = re.fullmatch(r"sel\[(\d+)\]", net.strip())
            if port:
                pins[pin] = f"sel{port.group(1)}"
            elif net.strip() in PORTS:
                pins[pin] = net.strip()
        connections["X" + name] = pins
    return connections


def test_spice_pin_order(built):
    kit = kit_pins()
    lines = read_subckts(built)

    assert lines[0].startswith("*") and "generated" in lines[0].lower()
    subckt = [line.split() for line in lines if line.lower().startswith(".subckt")]
    assert len(subckt) == 1
    assert subckt[0][1] == "kumux_sequencer"
    assert subckt[0][2:] == PORTS

    ports_in_verilog = verilog_connections()
    drivers = {}
    instances = [line.split() for line in lines if line[:1] in ("X", "x")]
    assert instances

    for fields in instances:
        name, nodes, cell = fields[0], fields[1:-1], fields[-1]
        assert cell in kit, f"{name}: {cell} is not a kit cell"
        order = kit[cell]
        assert len(nodes) == len(order), f"{name}: {len(nodes)} nodes for {cell} {order}"
        for pin, node in zip(order, nodes):
            if pin in SUPPLY:
                assert node == SUPPLY[pin], f"{name}: {pin} on {node}"
            if pin in OUTPUT_PINS:
                assert node not in drivers, f"{node} driven by {drivers.get(node)} and {name}"
                drivers[node] = name
        for pin, port in ports_in_verilog.get(name, {}).items():
            assert nodes[order.index(pin)] == port, f"{name}: {pin} should be on {port}"

    assert set(ports_in_verilog) <= {fields[0] for fields in instances}
    for port in ["smp", "sel_ref", "wake", "valid", "busy", "token_out"] + [f"sel{k}" for k in range(16)]:
        assert port in drivers, f"output {port} has no driver"
    for port in ["clk", "rst_n", "trig", "sleep", "fast", "vddd", "vss"]:
        assert port not in drivers, f"input {port} is driven by {drivers[port]}"


def test_spice_strong_smp_driver(built):
    kit = kit_pins()
    for fields in (line.split() for line in read_subckts(built) if line[:1] in ("X", "x")):
        order = kit[fields[-1]]
        if "X" in order and fields[1 + order.index("X")] == "smp":
            assert re.search(r"__(buf|clkbuf)_(4|8|12|16)$", fields[-1]), fields[-1]
            return
    pytest.fail("smp is not driven by a buffer")


def test_converter_needs_kit(tmp_path, built):
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts/verilog_to_spice.py"), str(NETLIST), str(tmp_path / "out.spice"),
         "--kit-spice", "/nokit/sky130_fd_sc_hd.spice"],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_spice_holds_every_routed_cell(built):
    routed = re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+(?:\\\S+|\w+)\s*\(", ROUTED.read_text(), re.M)
    instances = [line for line in read_subckts(built) if line[:1] in ("X", "x")]
    assert len(instances) == len(routed) > 0


def test_converter_port_order_must_match(tmp_path, built):
    other = tmp_path / "other.v"
    other.write_text(NETLIST.read_text().replace("token_out", "token_late"))
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts/verilog_to_spice.py"), str(ROUTED), str(tmp_path / "out.spice"),
         "--kit-spice", str(KIT_SPICE), "--ports-from", str(other)],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "port token_" in result.stderr
    assert not (tmp_path / "out.spice").exists()
