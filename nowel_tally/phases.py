"""Phase generator edges, and the breakpoints that a converter transient puts ahead of them."""

import os
import re
import subprocess
from pathlib import Path

from nowel_tally.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 1e3 / 6.144

# Breakpoints land the step just ahead of each edge that the phase generator
# makes inside itself (the adder reset comes from a ramp, and a 2 ns step
# jumped it), and hold it short while the latches regenerate after the strobe,
# where a long trapezoidal step reversed a decision. Newton then never starts
# from far off, which is where the PSP model ran away to NaN.
EDGE_LEADS_NS = (0.5, 0.2)
REGENERATION_NS = 4.0
# The ramp behind the adder reset crosses its inverter's threshold slowly, so
# the inner edges start up to 3 ns before pa itself: a 2 ns step across them
# stopped the -1.3 V overrange run at ff_cold.
RAMP_WINDOW_NS = (4.0, 1.0)
BREAK_SPACING_NS = 0.2
PHASE_EDGES = ("p2_fall", "p2d_fall", "p1_rise", "p1d_rise", "strobe_rise", "pa_rise", "pa_fall", "p1_fall",
               "p1d_fall", "strobe_fall", "p2_rise", "p2d_rise")


def stdcell_netlist():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def phase_edges(header, netlist, run_dir, env):
    """Times of the phase generator's edges after a CLK rise, in ns, from its own bench at this corner."""
    folder = run_dir / "phases"
    folder.mkdir(parents=True, exist_ok=True)
    lines = (ROOT / "benches" / "phase_gen.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    includes = [f".include {header}", f".include {netlist}", f".include {stdcell_netlist()}"]
    (folder / "phase_gen.sp").write_text("\n".join([lines[0]] + includes + body) + "\n")
    with open(folder / "phase_gen.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", "phase_gen.sp"], cwd=folder, env=env, stdout=log,
                                 stderr=subprocess.STDOUT)
    text = (folder / "phase_gen.log").read_text()
    if process.returncode != 0 or re.search(r"^\s*error", text, re.M | re.I):
        raise MeasureError(f"the phase generator run failed, see {folder / 'phase_gen.log'}")
    return read_edges(text)


def read_edges(text):
    """The edge_NAME_ns figures of a phase_gen log, each within one clock period."""
    edges = {}
    for name, value in re.findall(r"^edge_(\w+)_ns = (\S+)$", text, re.M):
        edges[name] = float(value)
    missing = [name for name in PHASE_EDGES if name not in edges]
    if missing:
        raise MeasureError(f"the phase generator run gave no edge for {', '.join(missing)}")
    for name, at in edges.items():
        if not 0 < at < PERIOD_NS:
            raise MeasureError(f"edge {name} at {at} ns lies outside one clock period")
    return {name: edges[name] for name in PHASE_EDGES}


def breakpoint_times(edges):
    """Breakpoints within one clock period, in ns after the CLK rise."""
    times = set()
    for at in edges.values():
        times.update(round(at - lead, 3) for lead in EDGE_LEADS_NS)
    steps = int(round(REGENERATION_NS / BREAK_SPACING_NS))
    times.update(round(edges["strobe_rise"] + step * BREAK_SPACING_NS, 3) for step in range(steps + 1))
    before, after = RAMP_WINDOW_NS
    steps = int(round((before + after) / BREAK_SPACING_NS))
    times.update(round(edges["pa_rise"] - before + step * BREAK_SPACING_NS, 3) for step in range(steps + 1))
    return sorted(at for at in times if 0.05 < at < PERIOD_NS - 0.05)


def breakpoint_source(times, first_edge_ns):
    """A source whose corners repeat every clock period from the first CLK rise, loading nothing."""
    points = ["0 0"] + [f"{at:.3f}n {index % 2}" for index, at in enumerate(times, 1)] + [f"{PERIOD_NS:.4f}n 0"]
    return (f"vbreak breaks 0 pwl({' '.join(points)}) td={first_edge_ns + 0.1:.3f}n r=0\n"
            f"rbreak breaks 0 1meg")
