#!/usr/bin/env python3
"""Block benches at the corner crossings, outside CI."""

import argparse
import dataclasses
import json
import math
import os
import re
import shlex
import signal
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ngrun

ROOT = ngrun.ROOT
PROJECT = ROOT / "signoff" / "nowel_tally.toml"
OUTPUT = ROOT / "build" / "crossings"
DEFAULT_MINUTES = 30

CROSSINGS = {
    "ss_cold_hv": {"process": "ss", "vdd": 3.6, "temp": -40,
                   "res": "wcs", "cap": "wcs", "hbt": "wcs", "params": {"vddd": 1.08}},
    "ff_hot_lv": {"process": "ff", "vdd": 3.0, "temp": 85,
                  "res": "bcs", "cap": "bcs", "hbt": "bcs", "params": {"vddd": 1.08}},
    "ss_cold_bcs": {"process": "ss", "vdd": 3.0, "temp": -40,
                    "res": "bcs", "cap": "bcs", "hbt": "bcs", "params": {"vddd": 1.08}},
    "ff_cold_wcs": {"process": "ff", "vdd": 3.6, "temp": -40,
                    "res": "wcs", "cap": "wcs", "hbt": "wcs", "params": {"vddd": 1.32}},
}

BENCHES = ["bias_startup", "phase_gen", "level_up", "comparator", "quantizer",
           "ota_loop", "ota2_loop", "settle", "startup"]

# Drawn cells, simulated as Magic extracts them
DRAWN = ("ota", "cmfb", "int1_switches", "int1_caps", "int1")
DRAWN_CONFIG = ROOT / "signoff" / "int1.toml"
EXTRACTED = ROOT / "build" / "extracted"


@dataclasses.dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    low: float = None
    high: float = None
    source: str = "row"

    @property
    def judged(self):
        return self.source != "budget"

    def limit_text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} ({self.source})"
        if self.low is not None:
            return f"at least {self.low:g} ({self.source})"
        return f"at most {self.high:g} ({self.source})"

    def verdict(self, value):
        """'' inside the limit, 'miss' outside a judged one, 'above' over a budget."""
        outside = (self.low is not None and value < self.low) or (self.high is not None and value > self.high)
        if not outside:
            return ""
        return "miss" if self.judged else "above"


# Current budgets hold at typical, so a crossing only notes them.
FIGURES = [
    Figure("bias_startup", "settle_us", high=10, source="spec"),
    Figure("bias_startup", "current_ua", high=60, source="budget"),
    Figure("phase_gen", "nonoverlap_ns", low=1.0),
    Figure("phase_gen", "strobe_to_pa_ns", low=15),
    Figure("phase_gen", "current_ua", high=150, source="budget"),
    Figure("level_up", "rise_ns", high=2.5),
    Figure("level_up", "fall_ns", high=2.5),
    Figure("level_up", "rails_ok", low=1),
    Figure("comparator", "decision_ns", high=10),
    Figure("comparator", "current_ua", high=100 / 7, source="budget"),
    Figure("quantizer", "code_errors", high=0),
    Figure("quantizer", "threshold_scale", low=0.9, high=1.1),
    Figure("quantizer", "ladder_ua", high=50, source="budget"),
    Figure("ota_loop", "dm_pm_deg", low=55, source="spec"),
    Figure("ota_loop", "cm_pm_deg", low=45, source="spec"),
    Figure("ota2_loop", "dm_pm_deg", low=55, source="spec"),
    Figure("ota2_loop", "cm_pm_deg", low=45, source="spec"),
    Figure("settle", "time_ns", high=60, source="spec"),
    Figure("startup", "cm_mv", high=100),
    Figure("startup", "excursion_v", high=0.3),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
FAILED_MEASURE = re.compile(r"\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters for subcircuit|"
                   r"^Warning(: (upper|lower) limit| from checkvalid| : IC on non-existent node)")


def bench_entries(path=PROJECT, names=BENCHES):
    """Deck, post and allowed failed measures of each bench, as the sign-off configuration gives them."""
    with open(path, "rb") as handle:
        project = tomllib.load(handle)
    found = {entry["name"]: entry for entry in project.get("bench", [])}
    entries = {}
    for name in names:
        entry = found.get(name)
        if entry is None or "deck" not in entry:
            raise SystemExit(f"crossings: {path.name} has no deck bench {name}")
        entries[name] = {"deck": ROOT / entry["deck"], "post": entry.get("post", ""),
                         "may_fail": [str(item).lower() for item in entry.get("may_fail", [])],
                         "minutes": float(entry.get("minutes", DEFAULT_MINUTES))}
    return entries


def parse_figures(text):
    """The last value of every 'name = number' line."""
    figures = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def failed_measures(text):
    names = []
    for line in text.splitlines():
        match = FAILED_MEASURE.match(line)
        if match:
            names.append((match[1] or match[2]).lower())
    return list(dict.fromkeys(names))


def log_errors(text, may_fail=()):
    """Lines that make a run worthless, a failed measure among them unless the bench allows it."""
    errors = [f"measure {name} failed" for name in failed_measures(text) if name not in may_fail]
    for line in text.splitlines():
        if ERROR.search(line) and not FAILED_MEASURE.match(line):
            errors.append(line.strip()[:200])
    return errors


def analysis_temperatures(text):
    return {float(value) for value in re.findall(rf"Doing analysis at TEMP = ({NUMBER})", text)}


def missing_figures(bench, figures):
    return [figure.name for figure in FIGURES
            if figure.bench == bench and not (figure.name in figures and math.isfinite(figures[figure.name]))]


def extract_drawn():
    """Extract every drawn cell into build/extracted, as signoff simulates it."""
    process = subprocess.run(["signoff", "extract", str(DRAWN_CONFIG.relative_to(ROOT)), *DRAWN], cwd=ROOT,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    missing = [cell for cell in DRAWN if not (EXTRACTED / f"{cell}.spice").is_file()]
    if process.returncode != 0 or missing:
        print(process.stdout, file=sys.stderr)
        raise SystemExit("crossings: the drawn cells could not be extracted; run make layout first")
    print(f"crossings: {', '.join(DRAWN)} extracted into {EXTRACTED}", flush=True)


def drawn_netlists(text, extracted=EXTRACTED):
    """The deck with each drawn cell's schematic swapped for its extracted netlist.

    An extracted cell is flat, so the inner node xint1.xota.tail of the
    schematic is xint1.xota_tail there.
    """
    def include(match):
        path = Path(match.group(2))
        if path.parent.name == "analog" and path.stem in DRAWN:
            path = extracted / f"{path.stem}.spice"
            if not path.is_file():
                raise SystemExit(f"crossings: {path} is missing")
        return f"{match.group(1)}{path}"

    text = re.sub(r"(?im)^(\s*\.include\s+)(\S+)", include, text)
    return re.sub(r"\b(xint1\.)(\w+(?:\.\w+)+)", lambda match: match[1] + match[2].replace(".", "_"), text)


def write_deck(deck, run_dir, crossing, drawn=True):
    text, corner = ngrun.header(crossing, dict(CROSSINGS[crossing]))
    (run_dir / "header.spice").write_text(text)

    # keep the title line first
    lines = deck.read_text().splitlines(keepends=True)
    body = ngrun.absolute_includes("".join(lines[1:]), deck.parent)
    if drawn:
        body = drawn_netlists(body)
    (run_dir / "run.sp").write_text(lines[0] + text + body)
    return corner


def run_timed(command, cwd, env, log, minutes):
    """Run one process into a log, and return its exit code and CPU seconds."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)

        # Kill a hung run by its own id, so it ends as a failure rather than stalling the rest.
        timer = threading.Timer(minutes * 60, os.kill, (process.pid, signal.SIGKILL))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_bench(crossing, bench, entry, out_dir, ngspice="ngspice", drawn=True):
    """One bench at one crossing: its figures, CPU seconds and, if it failed, why."""
    run_dir = (out_dir / crossing / bench).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    corner = write_deck(entry["deck"], run_dir, crossing, drawn)
    result = {"crossing": crossing, "bench": bench, "folder": str(run_dir), "figures": {},
              "cpu_s": 0.0, "failed": ""}
    env = ngrun.environment(run_dir, crossing, corner)
    env["OPENBLAS_NUM_THREADS"] = "1"
    env["OMP_NUM_THREADS"] = "1"

    # Simulate
    print(f"crossings: {bench} at {crossing} started", flush=True)
    command = ["stdbuf", "-oL", ngspice, "-b", "run.sp"]
    code, cpu = run_timed(command, run_dir, env, run_dir / "run.log", entry["minutes"])
    result["cpu_s"] += cpu
    text = (run_dir / "run.log").read_text(errors="replace")
    errors = log_errors(text, entry["may_fail"])
    temperatures = analysis_temperatures(text)
    if code != 0:
        result["failed"] = f"ngspice exit code {code}" + (f", {errors[0]}" if errors else "")
    elif errors:
        result["failed"] = errors[0]
    elif not temperatures:
        result["failed"] = "no analysis ran"
    elif temperatures != {float(corner["temp"])}:
        result["failed"] = f"ran at {sorted(temperatures)} C, not {corner['temp']} C"
    if result["failed"]:
        print(f"crossings: {bench} at {crossing} failed, {result['failed']}", flush=True)
        return result
    result["figures"] = parse_figures(text)

    # Run the post script in the project root
    if entry["post"]:
        code, cpu = run_timed(shlex.split(entry["post"]), ROOT, env, run_dir / "post.log", entry["minutes"])
        result["cpu_s"] += cpu
        post_text = (run_dir / "post.log").read_text(errors="replace")
        if code != 0:
            result["failed"] = f"post script exit code {code}"
            print(f"crossings: {bench} at {crossing} failed, {result['failed']}", flush=True)
            return result
        result["figures"].update(parse_figures(post_text))

    missing = missing_figures(bench, result["figures"])
    if missing:
        result["failed"] = "no " + ", ".join(missing)
    state = f"failed, {result['failed']}" if result["failed"] else "done"
    print(f"crossings: {bench} at {crossing} {state} in {result['cpu_s']:.1f} s CPU", flush=True)
    return result


def findings(results):
    """Each miss of a judged limit and each budget exceeded, from the runs that gave their figures."""
    misses, above = [], []
    for result in results:
        for figure in FIGURES:
            if figure.bench != result["bench"] or figure.name not in result["figures"]:
                continue
            value = result["figures"][figure.name]
            verdict = figure.verdict(value)
            item = {"crossing": result["crossing"], "bench": figure.bench, "figure": figure.name,
                    "value": value, "limit": figure.limit_text()}
            if verdict == "miss":
                misses.append(item)
            elif verdict == "above":
                above.append(item)
    return misses, above


def exit_code(results, misses):
    """1 for a failed run or a missing figure, 2 for a miss, 0 when everything holds."""
    if any(result["failed"] for result in results):
        return 1
    return 2 if misses else 0


def table(results, crossings):
    by_run = {(result["crossing"], result["bench"]): result for result in results}
    header = ["bench", "figure", "limit", *crossings]
    rows = []
    for figure in FIGURES:
        cells = [figure.bench, figure.name, figure.limit_text()]
        for crossing in crossings:
            result = by_run.get((crossing, figure.bench))
            if result is None:
                cells.append("not run")
            elif figure.name not in result["figures"]:
                cells.append("failed" if result["failed"] else "missing")
            else:
                value = result["figures"][figure.name]
                verdict = figure.verdict(value)
                cells.append(f"{value:.4g}" + (f" ({verdict})" if verdict else ""))
        if any(cell != "not run" for cell in cells[3:]):
            rows.append(cells)
    cpu = [sum(result["cpu_s"] for result in results if result["crossing"] == crossing) for crossing in crossings]
    rows.append(["cpu_s", "", ""] + [f"{seconds:.0f}" for seconds in cpu])
    widths = [max(len(row[index]) for row in [header] + rows) for index in range(len(header))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in [header] + rows]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS), help="default: all four")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="default: all nine")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2], help="ngspice runs at a time")
    parser.add_argument("--dir", type=Path, default=OUTPUT)
    parser.add_argument("--schematic", action="store_true", help="simulate the drawn cells as schematics")
    args = parser.parse_args()

    crossings = args.crossing or list(CROSSINGS)
    benches = args.bench or BENCHES
    entries = bench_entries(names=benches)
    args.dir.mkdir(parents=True, exist_ok=True)
    if not args.schematic:
        extract_drawn()

    # Run every bench at every crossing
    started = time.time()
    work = [(crossing, bench) for bench in benches for crossing in crossings]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_bench, crossing, bench, entries[bench], args.dir, "ngspice", not args.schematic)
                   for crossing, bench in work]
        results = [future.result() for future in futures]
    wall = time.time() - started

    # Report and record
    misses, above = findings(results)
    print()
    print(table(results, crossings))
    print()
    for item in misses:
        print(f"crossings: miss, {item['bench']}.{item['figure']} = {item['value']:.4g} at {item['crossing']}, limit {item['limit']}")
    for result in results:
        if result["failed"]:
            print(f"crossings: failed, {result['bench']} at {result['crossing']}: {result['failed']}")
    record = {"crossings": {name: CROSSINGS[name] for name in crossings}, "runs": results,
              "misses": misses, "above_budget": above,
              "cpu_s": sum(result["cpu_s"] for result in results), "wall_s": wall}
    path = args.dir / "crossings.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    code = exit_code(results, misses)
    print(f"crossings: {len(results)} runs, {len(misses)} misses, "
          f"{sum(bool(result['failed']) for result in results)} failed, "
          f"{record['cpu_s']:.0f} s CPU, {wall:.0f} s wall, figures in {path}")
    return code


if __name__ == "__main__":
    sys.exit(main())
