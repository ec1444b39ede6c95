"""Summary of a mismatch run of the stability bench: Iq of both buffers and phase margin per sample."""

import re
import sys
from pathlib import Path

import numpy as np

IQ_NOMINAL_MA = 1.5
IQ_ALLOWANCE = 0.35
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def sample_figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = {"iq_sig_ma", "iq_ref_ma", "pm_deg"} - figures.keys()
    if missing:
        raise ValueError(f"{log}: no {', '.join(sorted(missing))}")
    return figures


def summarise(folder):
    logs = sorted(Path(folder).glob("*_sample_*/run.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise ValueError(f"{folder}: no mismatch samples")
    rows = [sample_figures(log) for log in logs]
    iq = np.array([[row["iq_sig_ma"], row["iq_ref_ma"]] for row in rows])
    margin = np.array([row["pm_deg"] for row in rows])
    print(f"{folder}: {len(rows)} samples")
    print("sample  iq_sig_ma  iq_ref_ma  pm_deg")
    for index, row in enumerate(rows, 1):
        print(f"{index:6d}  {row['iq_sig_ma']:9.4f}  {row['iq_ref_ma']:9.4f}  {row['pm_deg']:6.2f}")
    lowest = int(np.argmin(iq.min(axis=1)))
    spread = 3 * iq.std(ddof=1) / IQ_NOMINAL_MA
    mean = (iq.mean() - IQ_NOMINAL_MA) / IQ_NOMINAL_MA
    print(f"Iq {iq.min():.4f} to {iq.max():.4f} mA, mean {iq.mean():.4f} mA, "
          f"3 sigma {spread * 100:.1f} % of {IQ_NOMINAL_MA} mA")
    print(f"mean shift plus 3 sigma {max(abs(mean + spread), abs(mean - spread)) * 100:.1f} %, "
          f"allowance {IQ_ALLOWANCE * 100:.0f} %")
    print(f"lowest Iq in sample {lowest + 1}: phase margin {margin[lowest]:.2f} deg; "
          f"least phase margin {margin.min():.2f} deg")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 -m measure.mismatch_summary RUN_FOLDER ...")
    try:
        for folder in sys.argv[1:]:
            summarise(folder)
    except ValueError as error:
        sys.exit(f"mismatch summary: {error}")
