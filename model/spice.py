"""ngspice runs of the model's block decks, each in its own work folder."""

import os
import re
import subprocess
from pathlib import Path
from string import Template

import numpy as np

from measure import raw

DECKS = Path(__file__).parent / "decks"

# the same start-up as signoff/kumux.toml's [spice] init, which signoff passes only to its own
# runs; without HSPICE mode the extracted core loads about ten times slower and bins differently
SPICE_INIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
HSPICE_MODE = "Compatibility modes selected: hs a"


class SimulationError(Exception):
    pass


def circuit_files():
    """The corner's header and the cells' netlist that signoff handed to the command."""
    files = {}
    for key in ("header", "netlist"):
        name = os.environ.get(f"SIGNOFF_{key.upper()}")
        if not name:
            raise SimulationError(f"SIGNOFF_{key.upper()} is not set")
        if not Path(name).is_file():
            raise SimulationError(f"SIGNOFF_{key.upper()} names no file: {name}")
        files[key] = str(Path(name).resolve())
    return files


def run(folder, name, **values):
    """Write deck NAME from its template into folder, run it and return its log's text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(line + "\n" for line in SPICE_INIT))
    text = Template((DECKS / f"{name}.sp").read_text()).substitute(circuit_files(), **values)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    for stale in (log, folder / f"{name}.raw"):
        stale.unlink(missing_ok=True)
    try:
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                    stderr=subprocess.STDOUT)
    except OSError as error:
        raise SimulationError(f"ngspice could not be started: {error}") from error
    output = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    problems = [line.strip() for line in output.splitlines()
                if re.match(r"\s*error", line, re.IGNORECASE) or "aborted" in line.lower()]
    if problems:
        raise SimulationError(f"{deck}: {problems[0]}")
    if HSPICE_MODE not in output:
        raise SimulationError(f"{deck}: ngspice did not start in the kit's HSPICE mode, see {log}")
    return output


def read(path, vectors, stop=None):
    """The last plot of a raw file, checked for the vectors and, for a transient, its end."""
    try:
        plot = raw.read(path)
        for vector in vectors:
            values = plot[vector]
            if values.size < 2:
                raise SimulationError(f"{path}: vector {vector} holds {values.size} points")
            if not np.all(np.isfinite(values)):
                raise SimulationError(f"{path}: vector {vector} is not finite everywhere")
    except raw.RawFileError as error:
        raise SimulationError(str(error)) from error
    except (ValueError, UnicodeError) as error:
        raise SimulationError(f"{path}: unreadable raw file ({error})") from error
    if stop is not None:
        end = plot["time"][-1]
        if end < stop * (1 - 1e-6):
            raise SimulationError(f"{path}: transient ends at {end:.4g} s, short of {stop:.4g} s")
    return plot
