"""Reading ngspice eprint tables of digital nodes."""

import re
from pathlib import Path

from nowel_tally.measure import MeasureError

STATE = re.compile(r"^([01U])([srzu])$")


def read_eprint(path, names):
    """Return [(time, {name: 0 or 1}), ...] from an eprint table of names.

    Every data row must hold a time and one known state per name. An unknown
    state is kept as None, so that a caller reading it fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            time = float(fields[0])
        except ValueError:
            continue
        if len(fields) != len(names) + 1:
            raise MeasureError(f"{path}:{number}: {len(fields) - 1} states, expected {len(names)}")
        states = {}
        for name, field in zip(names, fields[1:]):
            match = STATE.match(field)
            if not match:
                raise MeasureError(f"{path}:{number}: unreadable state {field!r}")
            states[name] = None if match.group(1) == "U" else int(match.group(1))
        rows.append((time, states))
    if not rows:
        raise MeasureError(f"{path}: no event rows")
    return rows


def bus_value(states, bits):
    """Integer value of a bus given MSB first as a list of names."""
    value = 0
    for name in bits:
        bit = states[name]
        if bit is None:
            raise MeasureError(f"{name} is unknown")
        value = (value << 1) | bit
    return value
