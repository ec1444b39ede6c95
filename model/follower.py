"""The model's follower term alone: the short bench that a slip in the channel must move."""

import os
import sys

from model import characterise, fitting, spice


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        follower, checks = characterise.follower_curve(folder)
    except (spice.SimulationError, fitting.FitError) as error:
        print(f"follower fit failed: {error}", file=sys.stderr)
        return 1

    # the fitted curve is a polynomial in the level less FOLLOWER_CENTER
    print(f"gain = {follower[1]:.6g}")
    print(f"level_shift_v = {characterise.FOLLOWER_CENTER - follower[0]:.6g}")
    print(f"residual_uv = {checks['follower_residual_uv']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
