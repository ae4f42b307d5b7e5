#!/usr/bin/env python3
"""Start-up figures from the startup transient."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from nowel_tally.measure import MeasureError, crossings
from nowel_tally.rails import device_voltage, excursion, node_voltages, read_devices, read_raw, vector

# strobe and int_rst leave the same clock rise a few nanoseconds apart
STROBE_MATCH_S = 10e-9
HELD_CYCLES = 4


def first_i0_strobe(time, strobe, int_rst, level):
    """The strobe rise that leaves the same clock rise as int_rst's fall into I0.

    The fall into I0 is the last one. During the supply ramp int_rst can
    cross the level downwards as well (ss_cold), with a strobe glitch beside it.
    """
    falls = crossings(time, int_rst, level, rising=False)
    if falls.size == 0:
        raise MeasureError("int_rst never falls")
    rises = crossings(time, strobe, level, rising=True)
    if rises.size == 0:
        raise MeasureError("the strobe never rises")
    nearest = rises[np.argmin(np.abs(rises - falls[-1]))]
    if abs(nearest - falls[-1]) > STROBE_MATCH_S:
        raise MeasureError(f"no strobe within {STROBE_MATCH_S * 1e9:.0f} ns of int_rst's fall at {falls[-1]:.4e} s")
    return nearest


def held_window(time, clk, clk_level, cm_rst, level):
    """The last whole clock cycles before CM_RST's release (its last fall), from rise to rise."""
    falls = crossings(time, cm_rst, level, rising=False)
    if falls.size == 0:
        raise MeasureError("CM_RST never falls")
    rises = crossings(time, clk, clk_level, rising=True)
    rises = rises[rises < falls[-1]]
    if rises.size < HELD_CYCLES + 1:
        raise MeasureError(f"{rises.size} clock rises before CM_RST falls, {HELD_CYCLES + 1} needed")
    return rises[-HELD_CYCLES - 1], rises[-1]


def mean_between(time, value, start, end):
    """Time average of value from start to end, both inside the record."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:.4e} to {end:.4e} s lies outside the record")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, value)
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (end - start))


def figures(vectors, kinds, devices):
    time = vector(vectors, "time")
    vdda = vector(vectors, "vdda")
    level = 0.5 * float(vdda[-1])
    clk_level = 0.5 * float(vector(vectors, "vddd")[-1])
    vcm = vector(vectors, "vcm")

    # common mode at the first I0 strobe
    strobe = first_i0_strobe(time, vector(vectors, "strobe"), vector(vectors, "rst"), level)
    print(f"startup_post: first I0 strobe at {strobe * 1e9:.2f} ns")
    result = {}
    for name in ("x1", "x2"):
        common = 0.5 * (vector(vectors, name + "p") + vector(vectors, name + "n")) - vcm
        result[f"{name}_cm_mv"] = 1e3 * float(np.interp(strobe, time, common))
    result["cm_mv"] = max(abs(result["x1_cm_mv"]), abs(result["x2_cm_mv"]))

    # currents while held
    start, end = held_window(time, vector(vectors, "clk"), clk_level, vector(vectors, "cmrst"), level)
    print(f"startup_post: held from {start * 1e9:.2f} to {end * 1e9:.2f} ns")
    result["idda_held_ua"] = -1e6 * mean_between(time, vector(vectors, "i(vvdda)"), start, end)
    result["ivcm_held_ua"] = -1e6 * mean_between(time, vector(vectors, "i(vvcm)"), start, end)

    # rails and device voltages
    nodes = node_voltages(vectors, kinds)
    result["excursion_v"], node = excursion(vdda, nodes)
    print(f"startup_post: largest excursion on {node or 'no node'}")
    result["device_v_max"], device = device_voltage(devices, vectors)
    print(f"startup_post: largest device voltage on {device}")
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"startup_post: reading {folder / 'startup.raw'}")
    try:
        result = figures(*read_raw(folder / "startup.raw"), read_devices(folder / "startup_devices.txt"))
    except MeasureError as error:
        print(f"startup_post: error, {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
