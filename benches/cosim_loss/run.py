#!/usr/bin/env python3
"""d_cosim output loss deck"""

import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from nowel_tally.events import read_eprint
from nowel_tally.measure import MeasureError

HERE = Path(__file__).resolve().parent
DECK = HERE / "cosim_loss.sp"
MODULE = HERE / "relay.sv"
RUN_DIR = ROOT / "build" / "cosim_loss"
BITS = range(6, -1, -1)
INPUTS = [f"therm_d{bit}" for bit in BITS]
OUTPUTS = [f"sel_d{bit}" for bit in BITS]

# An output lands exactly one delay after its input, so 1 ps only covers rounding.
TOLERANCE_S = 1e-12

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    """Value of a SPICE number such as 0.1n or 20n."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_settings(text):
    """The d_cosim delay and the transient stop time of a deck."""
    delay = re.search(r"d_cosim\b.*\bdelay=(\S+)", text)
    tran = re.search(r"(?m)^\s*tran\s+(\S+)\s+(\S+)", text)
    if not delay:
        raise MeasureError("the deck has no d_cosim delay")
    if not tran:
        raise MeasureError("the deck has no tran line")
    return spice_number(delay.group(1)), spice_number(tran.group(2))


def lost_events(rows, pairs, delay, stop):
    """Intervals in which an output keeps a value its input left long ago.

    The logic is two-state, so an unknown input holds its last known value.
    Every interval longer than the delay in which an output differs from that
    value is one lost event, given as (input, output, start, end).
    """
    if delay <= 0:
        raise MeasureError(f"delay {delay} s is not positive")
    if stop < rows[-1][0]:
        raise MeasureError(f"stop {stop} s is before the last event at {rows[-1][0]} s")
    held = {name: None for name, _ in pairs}
    since = {}
    losses = []

    # Walk the events
    for time, states in rows:
        for name, output in pairs:
            if states[name] is not None:
                held[name] = states[name]
            differs = held[name] is not None and states[output] != held[name]
            if differs and name not in since:
                since[name] = time
            elif not differs and name in since:
                start = since.pop(name)
                if time - start > delay + TOLERANCE_S:
                    losses.append((name, output, start, time))

    # Close intervals open at the stop
    for name, output in pairs:
        if name in since and stop - since[name] > delay + TOLERANCE_S:
            losses.append((name, output, since[name], stop))
    return sorted(losses, key=lambda loss: loss[2])


def build():
    """Build the relay module into the run folder."""
    work = RUN_DIR / "relay"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    with open(work / "vlnggen.log", "w") as log:
        status = subprocess.run(["ngspice", "vlnggen", "--", "--top-module", "relay", str(MODULE)],
                                cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode
    library = work / ".so"
    if status != 0 or not library.is_file():
        raise SystemExit(f"cosim_loss: vlnggen failed, see {work / 'vlnggen.log'}")
    library.replace(RUN_DIR / "relay.so")


def simulate():
    """Run the deck and return the CPU time ngspice took."""
    events = RUN_DIR / "events.txt"
    events.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(RUN_DIR / "cosim_loss.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", str(DECK)], cwd=RUN_DIR,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (RUN_DIR / "cosim_loss.log").read_text()
    if status != 0 or "aborted" in text or re.search(r"(?im)^\s*error", text):
        raise SystemExit(f"cosim_loss: ngspice failed, see {RUN_DIR / 'cosim_loss.log'}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def main():
    RUN_DIR.mkdir(parents=True, exist_ok=True)

    # Build the logic
    print(f"cosim_loss: building {MODULE.name} with vlnggen in {RUN_DIR}", file=sys.stderr)
    build()

    # Run the deck
    print(f"cosim_loss: running {DECK.name}", file=sys.stderr)
    cpu = simulate()
    print(f"cosim_loss: ngspice took {cpu:.2f} s of CPU", file=sys.stderr)

    # Compare selects with comparators
    try:
        delay, stop = deck_settings(DECK.read_text())
        rows = read_eprint(RUN_DIR / "events.txt", INPUTS + OUTPUTS)
        losses = lost_events(rows, list(zip(INPUTS, OUTPUTS)), delay, stop)
    except MeasureError as error:
        print(f"cosim_loss: {error}", file=sys.stderr)
        return 1
    print(f"cosim_loss: compared sel_d6..sel_d0 with therm_d6..therm_d0 over {len(rows)} events "
          f"to {stop * 1e9:g} ns; a difference held longer than the {delay * 1e9:g} ns delay is a lost event",
          file=sys.stderr)
    for name, output, start, end in losses:
        print(f"cosim_loss: {output} differs from {name} from {start * 1e9:.4f} ns to {end * 1e9:.4f} ns",
              file=sys.stderr)
    print(f"lost_events = {len(losses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
