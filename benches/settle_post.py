#!/usr/bin/env python3
"""Settling time of the first integrator in the last phi2 of the settle run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from nowel_tally.measure import MeasureError, crossings, read_wrdata, settling_time

# 0.02 % of the 0.5 V differential step of code 7
BAND_V = 100e-6
GUARD_S = 0.5e-9


def last_phi2(time, phase):
    """Start at the 50 % rise of the last phi2 and end just before it starts to fall.

    The end keeps a guard before the fall, because the complement phase moves the
    switches a few picoseconds ahead of phi2 itself.
    """
    high = phase.max()
    if high < 1.0:
        raise MeasureError("phi2 never rises")
    rises = crossings(time, phase, 0.5 * high, rising=True)
    if rises.size == 0:
        raise MeasureError("no rise of phi2 in the record")
    start = rises[-1]
    falls = crossings(time, phase, 0.99 * high, rising=False)
    falls = falls[falls > start]
    if falls.size == 0:
        raise MeasureError("the last phi2 does not end inside the record")
    return start, falls[0] - GUARD_S


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, x1, phase = read_wrdata(run_dir / "settle.txt", columns=3)
        start, end = last_phi2(time, phase)
        window = time <= end
        final = np.interp(end, time, x1)
        step = final - np.interp(start, time, x1)
        print(f"settle: phi2 from {start * 1e9:.2f} to {end * 1e9:.2f} ns, "
              f"x1 steps by {step:.4f} V to {final:.5f} V", file=sys.stderr)
        if abs(step) < 0.25:
            raise MeasureError(f"x1 stepped by only {step:.4f} V, the DAC step did not arrive")
        settle = settling_time(time[window], x1[window], start, BAND_V, final=final)
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"time_ns = {settle * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
