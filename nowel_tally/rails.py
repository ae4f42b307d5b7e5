"""Node voltages beyond the supply rails and across devices, from ngspice raw files."""

import re
from pathlib import Path

import numpy as np

from nowel_tally.measure import MeasureError

# Nodes of a bench's own sources sit outside the rails by their IR drop.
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


def after(vectors, start):
    """Every vector from the first time point at or after start."""
    time = vector(vectors, "time")
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"the record ends before {start:.4e} s")
    return {name: value[keep] for name, value in vectors.items()}


def node_names(path):
    """Names of the circuit's node voltages in a raw file, as the save command takes them."""
    vectors, kinds = read_raw(path)
    return list(node_voltages(vectors, kinds))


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
