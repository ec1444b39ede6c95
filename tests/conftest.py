import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def rc_step(tmp_path_factory):
    """Binary and ASCII raw files of a 2 ns RC step, written by ngspice."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for the raw-file tests"
    folder = tmp_path_factory.mktemp("rc_step")
    shutil.copy(CASES / "rc_step.sp", folder)
    subprocess.run([ngspice, "-b", "rc_step.sp"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=120)
    return folder / "rc_step.raw", folder / "rc_step_ascii.raw"
