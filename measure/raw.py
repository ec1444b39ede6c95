"""Reader for ngspice raw files, binary and ASCII."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    variables: list
    data: dict

    def __contains__(self, name):
        return name.lower() in self.data

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawFileError(f"no vector {name} in plot {self.name!r}")
        return self.data[key]


def _header(stream):
    fields = {}
    variables = []
    while True:
        line = stream.readline()
        if not line:
            raise RawFileError("header ends before the data")
        text = line.decode("ascii", errors="replace").strip()
        if text.lower().startswith("variables:"):
            count = int(fields.get("no. variables", "0"))
            if count <= 0:
                raise RawFileError("no variables in header")
            for _ in range(count):
                entry = stream.readline().decode("ascii", errors="replace").split()
                if len(entry) < 3:
                    raise RawFileError("variable list is cut short")
                variables.append(entry[1].lower())
            continue
        if text.lower() in ("binary:", "values:"):
            return fields, variables, text.lower()[:-1]
        if ":" in text:
            key, value = text.split(":", 1)
            fields[key.strip().lower()] = value.strip()


def read_plots(path):
    """Every plot in the file, in order."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    plots = []
    with path.open("rb") as stream:
        while True:
            position = stream.tell()
            byte = stream.read(1)
            while byte in (b"\n", b"\r", b" ", b"\t"):
                position = stream.tell()
                byte = stream.read(1)
            if not byte:
                break
            stream.seek(position)
            fields, variables, form = _header(stream)
            points = int(fields.get("no. points", "-1"))
            if points < 0:
                raise RawFileError("no point count in header")
            complex_values = "complex" in fields.get("flags", "").lower()
            width = 2 if complex_values else 1
            count = len(variables) * points * width
            if form == "binary":
                payload = stream.read(count * 8)
                if len(payload) != count * 8:
                    raise RawFileError(
                        f"{path}: {len(payload) // 8} of {count} values present, file truncated")
                values = np.frombuffer(payload, dtype="<f8").reshape(points, len(variables) * width)
            else:
                values = _ascii_values(stream, len(variables), points, width, path)
            if complex_values:
                values = values[:, 0::2] + 1j * values[:, 1::2]
            data = {name: values[:, k].copy() for k, name in enumerate(variables)}
            plots.append(Plot(fields.get("title", ""), fields.get("plotname", ""), variables, data))
    if not plots:
        raise RawFileError(f"{path}: empty raw file")
    return plots


def _ascii_values(stream, nvars, points, width, path):
    values = np.empty((points, nvars * width))
    for point in range(points):
        for k in range(nvars):
            line = _next_line(stream)
            if not line:
                raise RawFileError(f"{path}: point {point} cut short, file truncated")
            text = line[-1] if k else line[1] if len(line) > 1 else ""
            if not text:
                raise RawFileError(f"{path}: point {point} has no value")
            parts = text.split(",")
            if len(parts) != width:
                raise RawFileError(f"{path}: point {point} has a malformed value {text!r}")
            for j, part in enumerate(parts):
                values[point, k * width + j] = float(part)
    return values


def _next_line(stream):
    """The next non-blank line, split into fields, or an empty list at the end."""
    while True:
        line = stream.readline()
        if not line:
            return []
        fields = line.decode("ascii", errors="replace").split()
        if fields:
            return fields


def read(path):
    """The last plot in the file."""
    return read_plots(path)[-1]
