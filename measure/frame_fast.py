"""Frame bench at 40 MHz, the selects from sources: read error against a settled re-read, the
wake frame against the awake one, and gain."""

from measure import frame, readout


def figures(plot):
    return frame.reads(plot, readout.FAST_SAMPLE_DELAY)


if __name__ == "__main__":
    readout.main(figures, "frame_fast.raw")
