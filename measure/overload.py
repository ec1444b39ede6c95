"""Overload bench: the read after a railed channel against the same step after a normal one,
and the read of a channel whose input fell during sleep against one that stayed."""

from measure import readout


def figures(plot):
    read = readout.read_frame(plot, 0, count=9)
    after_dead = abs(read[4] - read[2])
    after_saturated = abs(read[8] - read[6])
    return {"recovery_mv": max(after_dead, after_saturated) * 1e3,
            "after_dead_mv": after_dead * 1e3, "after_saturated_mv": after_saturated * 1e3,
            "sleep_move_mv": abs(read[0] - read[1]) * 1e3}


if __name__ == "__main__":
    readout.main(figures, "overload.raw")
