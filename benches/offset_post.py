#!/usr/bin/env python3
"""Input-referred offset of the first integrator from its drift."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from nowel_tally.measure import MeasureError, read_wrdata

B1 = 0.5
CYCLES = 16
GUARD_S = 0.5e-9

# The first two cycles after the reset carry its release, so the drift is taken
# from the end of cycle 2 to the end of the last, over a whole number of code pairs.
FIRST = 2


def falls(time, value, level):
    """Interpolated times where value falls through level."""
    above = value >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phi2_ends(time, phase, reset):
    """Ends of the phi2 phases after the reset, a guard before each fall."""
    high = phase.max()
    if high < 1.0:
        raise MeasureError("phi2 never rises")
    if reset.max() < 0.5 * high:
        raise MeasureError("rst is never asserted")
    released = falls(time, reset, 0.5 * reset.max())
    if released.size != 1:
        raise MeasureError(f"rst falls {released.size} times, expected once")
    ends = falls(time, phase, 0.99 * high)
    return ends[ends > released[0]] - GUARD_S


def window(time, phase, reset):
    """Ends of the first and the last phi2 of the drift window."""
    ends = phi2_ends(time, phase, reset)
    if ends.size != CYCLES:
        raise MeasureError(f"{ends.size} integration cycles in the record, expected {CYCLES}")
    return ends[FIRST - 1], ends[-1]


def offset_mv(time, x1, phase, reset):
    """Drift of x1 per integration cycle over b1, in mV of input."""
    first, last = np.interp(window(time, phase, reset), time, x1)
    return 1e3 * (last - first) / (CYCLES - FIRST) / B1


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, x1, phase, reset, common = read_wrdata(run_dir / "offset.txt", columns=5)
        figure = offset_mv(time, x1, phase, reset)
        start, end = np.interp(window(time, phase, reset), time, common)
    except MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"offset: summing nodes at {start:.3f} V, then {end:.3f} V at the end", file=sys.stderr)
    print(f"offset_mv = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
