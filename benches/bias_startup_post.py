#!/usr/bin/env python3
"""Bias start-up figures from the bias_startup transient."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from nowel_tally.measure import MeasureError, read_wrdata, settling_time

RAMP_END_S = 10e-6
BAND = 0.05
FINAL_WINDOW_S = 1e-6
# a core stuck in its zero-current state leaves nanoamps
STARTED_A = 1e-6
OUTPUTS = ["ib_ota", "ib_ota2"] + [f"ib_cmp{index}" for index in range(7)]


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "bias_startup.txt"
    print(f"bias_startup_post: reading {path}")
    try:
        data = read_wrdata(path, columns=2 + len(OUTPUTS))
        time = data[0]
        supply = data[1]
        if time[-1] < RAMP_END_S + 5 * FINAL_WINDOW_S:
            raise MeasureError(f"record ends at {time[-1] * 1e6:.1f} us, too short")
        tail = time >= time[-1] - FINAL_WINDOW_S

        # settle each output to 5 % of its own final value
        worst = 0.0
        for index, name in enumerate(OUTPUTS):
            current = data[2 + index]
            final = float(np.mean(current[tail]))
            if final < STARTED_A:
                raise MeasureError(f"{name} ends at {final * 1e6:.3f} uA, the bias did not start")
            settle = settling_time(time, current, RAMP_END_S, BAND * final, final=final)
            print(f"bias_startup_post: {name} {final * 1e6:.3f} uA, settled {settle * 1e6:.3f} us after the ramp")
            worst = max(worst, settle)
    except MeasureError as error:
        print(f"bias_startup_post: error, {error}")
        return 1

    print(f"settle_us = {worst * 1e6:.4g}")
    print(f"current_ua = {float(np.mean(supply[tail])) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
