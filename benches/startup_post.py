#!/usr/bin/env python3
"""Start-up figures from the startup transient."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from nowel_tally.measure import MeasureError

# strobe and int_rst leave the same clock rise a few nanoseconds apart
STROBE_MATCH_S = 10e-9
HELD_CYCLES = 4
# Nodes of the bench's own sources sit outside the rails by their IR drop.
SOURCE_NODE = re.compile(r"_src$")
# Nodes inside a device model are not nodes of the circuit.
MODEL_NODE = re.compile(r"#")
# an hv MOS in ngspice's expanded listing, with drain, gate, source and bulk
DEVICE_LINE = re.compile(r"^\s*\d+\s*:\s*n\.(\S+)\.nsg13_hv_[np]mos\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", re.I)


def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, by lower-case name without v( )."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    content = path.read_bytes()
    header, marker, body = content.partition(b"Binary:\n")
    if not marker:
        raise MeasureError(f"{path}: no binary section")
    lines = header.decode("latin-1").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    if fields.get("Flags", "").strip() != "real":
        raise MeasureError(f"{path}: not a record of real data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: garbled header ({error})") from error
    if len(body) != 8 * count * points or points < 2:
        raise MeasureError(f"{path}: {len(body)} bytes for {count} vectors of {points} points")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count).T
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")

    vectors = {}
    kinds = {}
    for line in lines[start:start + count]:
        parts = line.split()
        if len(parts) != 3:
            raise MeasureError(f"{path}: garbled variable line {line!r}")
        index, name, kind = int(parts[0]), parts[1].lower(), parts[2]
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            name = match.group(1)
        vectors[name] = data[index]
        kinds[name] = kind
    if kinds.get("time") != "time":
        raise MeasureError(f"{path}: the first vector is not time")
    return vectors, kinds


def vector(vectors, name):
    if name not in vectors:
        raise MeasureError(f"no vector {name} in the record")
    return vectors[name]


def crossings(time, value, level, rising):
    """Interpolated times where value crosses level in one direction."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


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


def node_voltages(vectors, kinds):
    """Voltages of the circuit's nodes, without the bench's sources and the models' own nodes."""
    nodes = {name: value for name, value in vectors.items()
             if kinds[name] == "voltage" and not SOURCE_NODE.search(name) and not MODEL_NODE.search(name)}
    if not nodes:
        raise MeasureError("no node voltages in the record")
    return nodes


def excursion(vdda, nodes):
    """Largest distance of any node above vdda or below ground, 0 if none; with the node's name."""
    worst, where = 0.0, ""
    for name, value in nodes.items():
        beyond = float(max(np.max(value - vdda), np.max(-value)))
        if beyond > worst:
            worst, where = beyond, name
    return worst, where


def read_devices(path):
    """Drain, gate, source and bulk of every hv MOS in ngspice's expanded listing, by instance."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    devices = {}
    for line in path.read_text(errors="replace").splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            devices[match.group(1).lower()] = tuple(node.lower() for node in match.groups()[1:])
    if not devices:
        raise MeasureError(f"{path}: no hv MOS listed")
    return devices


def device_voltage(devices, vectors):
    """Largest gate-source, gate-drain, drain-source or gate-bulk voltage of any listed device, with its name."""
    zero = np.zeros_like(vector(vectors, "time"))
    worst, where = 0.0, ""
    for device, terminals in devices.items():
        drain, gate, source, bulk = (zero if node == "0" else vector(vectors, node) for node in terminals)
        pairs = [(gate, source), (gate, drain), (drain, source), (gate, bulk)]
        largest = max(float(np.max(np.abs(a - b))) for a, b in pairs)
        if largest > worst:
            worst, where = largest, device
    return worst, where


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
