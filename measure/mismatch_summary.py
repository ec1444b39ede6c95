"""Summary of a mismatch run of the stability bench: Iq of both buffers and phase margin per sample,
at 20 pF and, given a second run of the same samples, in the 40 MHz mode."""

import re
import sys
from pathlib import Path

import numpy as np

IQ_NOMINAL_MA = 1.5
IQ_ALLOWANCE = 0.35
# both runs print Iq to five digits; the bias does not depend on the mode
IQ_AGREEMENT = 1e-3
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


def run_rows(folder):
    logs = sorted(Path(folder).glob("*_sample_*/run.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not logs:
        raise ValueError(f"{folder}: no mismatch samples")
    return [sample_figures(log) for log in logs]


def summarise(folder, fast_folder=None):
    rows = run_rows(folder)
    iq = np.array([[row["iq_sig_ma"], row["iq_ref_ma"]] for row in rows])
    margin = np.array([row["pm_deg"] for row in rows])
    print(f"{folder}: {len(rows)} samples")

    fast_margin = None
    if fast_folder is not None:
        fast_rows = run_rows(fast_folder)
        if len(fast_rows) != len(rows):
            raise ValueError(f"{fast_folder}: {len(fast_rows)} samples against {len(rows)}")
        fast_iq = np.array([[row["iq_sig_ma"], row["iq_ref_ma"]] for row in fast_rows])
        difference = np.abs(fast_iq - iq).max()
        if difference > IQ_AGREEMENT * IQ_NOMINAL_MA:
            raise ValueError(f"{fast_folder}: Iq differs from the 20 pF run by {difference:.4f} mA")
        fast_margin = np.array([row["pm_deg"] for row in fast_rows])
        print(f"{fast_folder}: the same samples in the 40 MHz mode, Iq within {difference:.4f} mA "
              f"of the 20 pF run")

    if fast_margin is None:
        print("sample  iq_sig_ma  iq_ref_ma  pm_deg")
    else:
        print("sample  iq_sig_ma  iq_ref_ma  pm_deg  pm_fast_deg")
    for index, row in enumerate(rows):
        line = f"{index + 1:6d}  {row['iq_sig_ma']:9.4f}  {row['iq_ref_ma']:9.4f}  {row['pm_deg']:6.2f}"
        if fast_margin is not None:
            line += f"  {fast_margin[index]:11.2f}"
        print(line)

    spread = 3 * iq.std(ddof=1) / IQ_NOMINAL_MA
    mean = (iq.mean() - IQ_NOMINAL_MA) / IQ_NOMINAL_MA
    print(f"Iq {iq.min():.4f} to {iq.max():.4f} mA, mean {iq.mean():.4f} mA, "
          f"3 sigma {spread * 100:.1f} % of {IQ_NOMINAL_MA} mA")
    print(f"mean shift plus 3 sigma {max(abs(mean + spread), abs(mean - spread)) * 100:.1f} %, "
          f"allowance {IQ_ALLOWANCE * 100:.0f} %")

    # the bench breaks the signal buffer's loop, so its margin goes with its own Iq
    lowest = int(np.argmin(iq[:, 0]))
    line = (f"lowest signal buffer Iq {iq[lowest, 0]:.4f} mA in sample {lowest + 1}: "
            f"phase margin {margin[lowest]:.2f} deg")
    if fast_margin is not None:
        line += f", {fast_margin[lowest]:.2f} deg in the 40 MHz mode"
    print(line)
    line = f"least phase margin {margin.min():.2f} deg"
    if fast_margin is not None:
        line += f", {fast_margin.min():.2f} deg in the 40 MHz mode"
    print(line)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 -m measure.mismatch_summary RUN_FOLDER [FAST_RUN_FOLDER]")
    try:
        summarise(*sys.argv[1:])
    except ValueError as error:
        sys.exit(f"mismatch summary: {error}")
