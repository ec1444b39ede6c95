import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import offset, readout

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "array_offset.sp"
OFFSETS = np.array([1.2, -0.4, 0.9, 2.1, -1.3, 0.2, 1.7, 0.6,
                    -0.8, 1.1, 0.3, 2.4, -0.1, 0.8, 1.5, 0.4])


@pytest.fixture(scope="session")
def case_runs(tmp_path_factory):
    """array_offset.raw and offset.raw of the case deck, written by ngspice."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the offset case"
    folder = tmp_path_factory.mktemp("array_offset")
    shutil.copy(CASE, folder)
    subprocess.run([ngspice, "-b", CASE.name], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=120)
    return folder


@pytest.fixture
def run_folder(case_runs, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(case_runs))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    return case_runs


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_sense_entry_reads_the_sense_buses(run_folder, capsys):
    offset.main(["--sense"])
    figures = printed(capsys.readouterr().out)
    assert figures["sigma_mv"] == pytest.approx(np.std(OFFSETS, ddof=1), rel=1e-3)
    assert figures["mean_mv"] == pytest.approx(np.mean(OFFSETS), rel=1e-3)


def test_default_entry_still_reads_the_outputs(run_folder, capsys):
    offset.main([])
    figures = printed(capsys.readouterr().out)
    assert figures["sigma_mv"] == pytest.approx(2 * np.std(OFFSETS, ddof=1), rel=1e-3)
    assert figures["mean_mv"] == pytest.approx(2 * np.mean(OFFSETS), rel=1e-3)


def test_sense_read_of_a_record_without_sense_buses_fails(run_folder, tmp_path, monkeypatch, capsys):
    shutil.copy(run_folder / "offset.raw", tmp_path / "array_offset.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        offset.main(["--sense"])
    assert stop.value.code == 1
    assert "sigma_mv" not in capsys.readouterr().out


def test_sense_read_without_a_record_fails(run_folder, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        offset.main(["--sense"])
    assert stop.value.code == 1


def test_array_deck_saves_what_the_read_needs():
    deck = (ROOT / "benches" / "array_offset.sp").read_text()
    statements = re.sub(r"\n\+", " ", deck).splitlines()
    saved = " ".join(line[len(".save"):] for line in statements if line.startswith(".save"))
    needed = [*offset.SENSE_BUSES, *(f"v(sel{k})" for k in range(readout.SLOTS))]
    assert set(saved.split()) == set(needed)
    assert re.search(r"^write array_offset\.raw$", deck, re.M)
