"""Print the frame read at 20 MHz beside its settled re-read, and plot the differential output."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure import frame, raw, readout, waveform


def main(raw_path, png_path):
    plot = raw.read(raw_path)
    fast = readout.read_frame(plot, 1)
    settled = readout.read_frame(plot, 2, frame.SETTLED_DELAY)
    print("slot  fast (mV)  settled (mV)  error (mV)")
    for slot, (f, s) in enumerate(zip(fast, settled)):
        print(f"{slot:4d}  {f * 1e3:9.2f}  {s * 1e3:12.2f}  {(f - s) * 1e3:10.3f}")

    t = plot["time"]
    starts = readout.slot_starts(plot, 1)
    window = (t > starts[0] - 150e-9) & (t < starts[-1] + 60e-9)
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(t[window] * 1e9, readout.differential(plot)[window] * 1e3, lw=1)
    axes.plot((starts + readout.SAMPLE_DELAY) * 1e9, fast * 1e3, "o", ms=3, label="ADC samples")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("out_sig - out_ref (mV)")
    axes.set_title("Alternating frame at 20 MHz, 10 pF, tt")
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png_path)
    print(f"plot written to {png_path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m measure.show_frame FRAME.raw OUT.png")
    try:
        main(sys.argv[1], sys.argv[2])
    except (raw.RawFileError, waveform.MeasureError) as error:
        sys.exit(f"frame: {error}")
