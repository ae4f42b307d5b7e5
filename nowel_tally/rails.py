"""Node voltages beyond the supply rails, from ngspice raw files."""

from pathlib import Path

import numpy as np

from nowel_tally.measure import MeasureError


def _header(handle, path):
    fields = {}
    names = []
    while True:
        line = handle.readline()
        if not line:
            raise MeasureError(f"{path}: the header ends before the data")
        text = line.decode("latin-1").rstrip("\n")
        if text.startswith("Variables:"):
            count = int(fields.get("No. Variables", "0"))
            for _ in range(count):
                words = handle.readline().decode("latin-1").split()
                if len(words) < 3:
                    raise MeasureError(f"{path}: a variable line is cut short")
                names.append(words[1])
            continue
        if text.startswith("Binary:") or text.startswith("Values:"):
            return fields, names, text.split(":")[0]
        if ":" in text:
            key, value = text.split(":", 1)
            fields[key.strip()] = value.strip()


def node_names(path):
    """Names of the node voltages in a raw file, without the devices' inner nodes."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, "rb") as handle:
        _, names, _ = _header(handle, path)
    nodes = [name for name in names if name.startswith("v(") and "#" not in name]
    if not nodes:
        raise MeasureError(f"{path}: no node voltages")
    return [name[2:-1] for name in nodes]


def read_raw(path):
    """Names and data (one row a time point, time first) of a binary ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, "rb") as handle:
        fields, names, kind = _header(handle, path)
        if kind != "Binary":
            raise MeasureError(f"{path}: not a binary raw file")
        if "complex" in fields.get("Flags", ""):
            raise MeasureError(f"{path}: complex data")
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError) as error:
            raise MeasureError(f"{path}: no variable or point count") from error
        if count != len(names) or count < 2 or points < 2:
            raise MeasureError(f"{path}: {len(names)} names for {count} variables, {points} points")
        data = np.fromfile(handle, dtype="<f8", count=count * points)
    if data.size != count * points:
        raise MeasureError(f"{path}: {data.size} values for {count} variables at {points} points")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if names[0] != "time" or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: the first variable is not a rising time")
    return names, data


def excursion(names, data, rail, start=0.0):
    """Largest distance of any node above the rail or below ground from start on.

    Returns (volts, node, time); volts is 0 when every node stays within the rails.
    """
    if rail not in names:
        raise MeasureError(f"no {rail} among the saved nodes")
    window = data[:, 0] >= start
    if np.count_nonzero(window) < 2:
        raise MeasureError("start lies outside the record")
    time = data[window, 0]
    top = data[window, names.index(rail)]
    worst = (0.0, "", float(time[0]))
    for index, name in enumerate(names):
        if index == 0 or name == rail:
            continue
        values = data[window, index]
        above = values - top
        below = -values
        for beyond in (above, below):
            at = int(np.argmax(beyond))
            if beyond[at] > worst[0]:
                worst = (float(beyond[at]), name, float(time[at]))
    return worst


def widest_span(names, data, start=0.0):
    """Largest difference between any two saved nodes at one time point, from start on.

    No device between two of these nodes can see more. Returns (volts, time).
    """
    window = data[:, 0] >= start
    if np.count_nonzero(window) < 2:
        raise MeasureError("start lies outside the record")
    if len(names) < 3:
        raise MeasureError("a span needs two nodes or more")
    nodes = data[window, 1:]
    span = nodes.max(axis=1) - np.minimum(nodes.min(axis=1), 0.0)
    at = int(np.argmax(span))
    return float(span[at]), float(data[window, 0][at])
