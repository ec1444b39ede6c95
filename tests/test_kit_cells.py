import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts/kit_cells.py"
CONFIG = ROOT / "signoff/kumux.toml"
SEQUENCER = ROOT / "build/sequencer/kumux_sequencer.spice"
CASES = Path(__file__).parent / "cases"
KIT_PREFIX = "sky130_fd_sc_hd__"


def kit_cells(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def cell_entries(config):
    return {cell["name"]: cell for cell in tomllib.loads(Path(config).read_text())["cell"]}


@pytest.fixture(scope="session")
def sequencer():
    result = subprocess.run(["make", "sequencer"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert SEQUENCER.exists()
    return SEQUENCER


@pytest.fixture
def case_config(tmp_path):
    config = tmp_path / "kumux.toml"
    shutil.copy(CASES / "kit_cells.toml", config)
    return config


def test_configuration_lists_every_kit_cell_of_the_routed_sequencer(sequencer):
    result = kit_cells("--netlist", sequencer, "--config", CONFIG)
    assert result.returncode == 0, result.stderr


def test_only_the_kit_cells_are_extracted_from_the_kit():
    configuration = tomllib.loads(CONFIG.read_text())
    assert "parasitics" not in configuration["library"]
    entries = cell_entries(CONFIG)
    kit = {name: entry for name, entry in entries.items() if name.startswith(KIT_PREFIX)}
    assert kit
    assert all(entry["parasitics"] == "c" and entry["schematic"] == "" for entry in kit.values())
    assert "parasitics" not in entries["kumux_array"]
    assert "parasitics" not in entries["kumux_core"]


def test_a_kit_cell_left_out_is_found_and_written(case_config):
    netlist = CASES / "kit_cells.spice"
    result = kit_cells("--netlist", netlist, "--config", case_config)
    assert result.returncode == 1
    assert "--write" in result.stderr

    assert kit_cells("--netlist", netlist, "--config", case_config, "--write").returncode == 0
    assert kit_cells("--netlist", netlist, "--config", case_config).returncode == 0
    entries = cell_entries(case_config)
    assert sorted(entries) == [f"{KIT_PREFIX}clkinv_1", f"{KIT_PREFIX}dfrtp_1", f"{KIT_PREFIX}nand2_1"]
    assert all(entry["parasitics"] == "c" for entry in entries.values())
    assert tomllib.loads(case_config.read_text())["library"]["cells"] == ["own_cell"]


def test_a_cell_no_longer_in_the_netlist_is_found(case_config, tmp_path):
    netlist = tmp_path / "chain.spice"
    netlist.write_text((CASES / "kit_cells.spice").read_text().replace("nand2_1", "nor2_1"))
    kit_cells("--netlist", CASES / "kit_cells.spice", "--config", case_config, "--write")
    result = kit_cells("--netlist", netlist, "--config", case_config)
    assert result.returncode == 1


def test_missing_netlist_fails(case_config, tmp_path):
    result = kit_cells("--netlist", tmp_path / "absent.spice", "--config", case_config)
    assert result.returncode == 1
    assert "does not exist" in result.stderr


def test_configuration_without_the_marker_fails(tmp_path):
    config = tmp_path / "kumux.toml"
    config.write_text('[library]\ncells = ["own_cell"]\n')
    result = kit_cells("--netlist", CASES / "kit_cells.spice", "--config", config, "--write")
    assert result.returncode == 1
    assert config.read_text() == '[library]\ncells = ["own_cell"]\n'
