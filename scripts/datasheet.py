#!/usr/bin/env python3
"""Datasheet from the last sign-off and the recorded runs."""

import argparse
import csv
import dataclasses
import datetime
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nowel_tally import fit as model_fit  # noqa: E402
from nowel_tally import input_range, model  # noqa: E402
from nowel_tally.measure import MeasureError  # noqa: E402

CONFIGURATIONS = (("nowel_tally", ROOT / "signoff" / "nowel_tally.toml"), ("int1", ROOT / "signoff" / "int1.toml"))
LIMITS = ROOT / "signoff" / "nowel_tally.limits.toml"
RECORD = ROOT / "doc" / "recorded_runs.rst"
RTL = ROOT / "rtl" / "nowel_tally_logic.sv"
MODULATOR = ROOT / "analog" / "modulator.spice"
LAYOUT_PLOT = "int1.png"

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")
MARKED_CELL = re.compile(r"^\* (\w+)(, extracted by Magic)?\s*$")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SWEEP_COLUMNS = ["Corner", "Input (V)", "Result (V)", "Code error (% FS)", "Disagreements", "CPU (s)"]
MC_COLUMNS = ["Sample", "Offset (mV)", "Disagreements", "CPU (s)"]
FULL_SCALE_V = 2.0

# Model records for the plots and the trim table
MODEL_CORNER = "ss_hot"
TRIM_CORNERS = ("tt", "ss_hot")
TRIM_CONVERSIONS = 200
SINE_AMPLITUDE_V = 0.9
SINE_PERIODS = 17
SINE_CONVERSIONS = 1024
LEVELS_DBFS = input_range.LEVELS_DBFS
LEVEL_CONVERSIONS = 512
MODEL_FIGURES = ("sndr_precise_db", "sndr_fast_db", "sndr_precise_nodwa_db", "sndr_fast_nodwa_db",
                 "gain_error_pct", "offset_mv", "int1_noise_uv", "comparator_noise_uv", "unit_sigma_pct")

POWER_SUPPLIES = (("vdda", "VDDA", "analog core, clock and select level shifters"),
                  ("vddd", "VDDD", "low side of the level shifters, comparator outputs, logic output buffers"),
                  ("ref", "VREFP, VREFN, VCM", "DAC units, threshold ladder and common-mode level"))
POWER_SUM_TOLERANCE_MW = 5e-4

SOURCE_RESISTANCES = (f"{model_fit.REFERENCE_OHMS} Ω on each reference pin and {model_fit.INPUT_OHMS} Ω on each "
                      "input pin, as the convert bench drives them")
REFERENCE_RESISTANCE_GAIN = ("The threshold ladder draws 45.67 to 55.6 µA from VREFP to VREFN at the corner crossings "
                             "(quantizer bench, schematic, Corner crossings, Results), so every further 10 Ω in "
                             "series with VREFP and with VREFN takes about 1 mV more off the 1 V span and adds "
                             "about 0.1 % of gain error.")

PLOT_SIZE_IN = (6.4, 4.0)
PLOT_DPI = 100

# Top pins, and the nets between the modulator and the logic
PINS = (
    ("VINP, VINN", "in", "VCM ± 0.5 V", "differential input, full scale 2 V"),
    ("VREFP, VREFN, VCM", "in", "2.0, 1.0, 1.5 V",
     "references. The threshold ladder draws about 50 µA from VREFP to VREFN, so both need a low source "
     "resistance."),
    ("CLK", "in", "VDDD", "6.144 MHz clock"),
    ("RST_N", "in", "VDDD", "asynchronous reset of the logic, released through two flops"),
    ("START", "in", "VDDD", "conversions repeat while high"),
    ("MODE", "in", "VDDD", "0 fast, 1 precise, taken at each conversion start"),
    ("DATA[24:0]", "out", "VDDD", "last result, held"),
    ("DATA_MODE", "out", "VDDD", "the mode of the result in DATA"),
    ("VALID", "out", "VDDD", "one-cycle pulse at every load of DATA"),
    ("BUSY", "out", "VDDD", "high from the first reset cycle until the rise that loads DATA"),
    ("VDDA", "supply", "3.0 to 3.6 V", "analog core"),
    ("VDDD", "supply", "1.08 to 1.32 V", "logic, level shifters' low side"),
    ("VSSA", "supply", "0 V", "ground"),
)
NETS = (
    ("THERM[6:0]", "comparators", "logic", "thermometer code, held through phi2 by SR latches"),
    ("SAMPLE", "phase_gen through level_down", "logic", "phi_a shifted down to VDDD: THERM is sampled at its rise"),
    ("DAC_SEL[6:0]", "logic", "DAC drivers through level_up", "rotated code, latched in the drivers while phi1 is high"),
    ("INT_RST", "logic", "both integrators through level_up", "high outside the integration cycles"),
    ("CM_RST", "logic", "both CMFBs through level_up", "high while the logic is in reset"),
)
# Logic ports against the modulator's subcircuit ports, and the widths of the RTL
LOGIC_PORTS = {"CLK": 1, "SAMPLE": 1, "RST_N": 1, "START": 1, "MODE": 1, "THERM": 7, "DAC_SEL": 7,
               "INT_RST": 1, "CM_RST": 1, "DATA": 25, "DATA_MODE": 1, "VALID": 1, "BUSY": 1}
MODULATOR_PORTS = (["vinp", "vinn", "vrefp", "vrefn", "vcm", "clk"] + [f"sel_in{bit}" for bit in range(7)]
                   + ["rst_in", "cmrst_in"] + [f"therm{bit}" for bit in range(7)] + ["sample", "vdda", "vddd", "vssa"])

# Timing of one cycle, from the CLK rise
TIMING = (
    ("0", "phi2 ends and the comparators strobe. The DWA pointer moves by the code sampled in the cycle before."),
    ("about 3 ns", "phi1 starts. The DAC units track the input and the select latches of the DAC drivers open."),
    ("15 ns or later", "phi_a starts and SAMPLE rises. The logic samples THERM and loads DAC_SEL and the code "
                       "that it counts from that one sample."),
    ("81.4 ns", "CLK falls."),
    ("about 84 ns", "phi2 starts. The units switch to VREFP or VREFN as DAC_SEL says, and the first "
                    "integrator integrates."),
    ("144 ns", "End of the first integrator's 60 ns settling budget."),
)


class DatasheetError(Exception):
    pass


def progress(message):
    print(f"datasheet: {message}", flush=True)


# Sign-off rows

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    about: str
    unit: str = ""
    minimum: float = None
    maximum: float = None
    corners: tuple = ()
    stretch: bool = False
    samples: int = 0
    statistic: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}"
        return f"at most {self.maximum:g}"


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error


def rows_of(path):
    """The [[spec]] rows of one TOML file, without those of the files it includes."""
    rows = []
    for entry in read_toml(path).get("spec", []):
        if "name" not in entry or "figure" not in entry or not ("min" in entry or "max" in entry):
            raise DatasheetError(f"{path}: a [[spec]] row without name, figure or limit: {entry}")
        rows.append(Row(name=entry["name"], figure=entry["figure"], about=entry.get("about", entry["name"]),
                        unit=entry.get("unit", ""), minimum=entry.get("min"), maximum=entry.get("max"),
                        corners=tuple(entry.get("corners", ())), stretch=bool(entry.get("stretch", False)),
                        samples=int(entry.get("samples", 0)), statistic=entry.get("statistic", "")))
    return rows


def corner_names(path):
    names = [corner["name"] for corner in read_toml(path).get("corner", [])]
    if not names:
        raise DatasheetError(f"{path}: no [[corner]]")
    return names


def margin(row, value):
    """Distance from a value to the nearer limit of a row, negative when the value misses it."""
    distances = []
    if row.minimum is not None:
        distances.append(value - row.minimum)
    if row.maximum is not None:
        distances.append(row.maximum - value)
    if not distances:
        raise DatasheetError(f"row {row.name} has no limit")
    return min(distances)


def worst_margin(row, values):
    if not values:
        raise DatasheetError(f"row {row.name} has no value")
    return min(margin(row, value) for value in values)


# Sign-off outputs

def read_values(path, rows):
    """{row name: [(where, value, netlist)]} from a values.csv."""
    known = {row.name: row for row in rows}
    found = {}
    try:
        with open(path, newline="") as stream:
            records = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for number, record in enumerate(records[1:], start=2):
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {number}: {len(record)} fields")
        name, where, text, unit, netlist = record
        if name not in known:
            raise DatasheetError(f"{path}, line {number}: row {name} is in no configuration")
        if unit != known[name].unit:
            raise DatasheetError(f"{path}, line {number}: unit {unit!r}, the row has {known[name].unit!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value) or not where.strip() or not netlist.strip():
            raise DatasheetError(f"{path}, line {number}: garbled record {record}")
        found.setdefault(name, []).append((where.strip(), value, netlist.strip()))
    return found


def table_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_statuses(path, rows):
    """{row name: status} from a table.md, one line for every row."""
    by_about = {row.about: row.name for row in rows}
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the header is not that of a sign-off table")
    statuses = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = table_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER) or not cells[-1]:
            raise DatasheetError(f"{path}, line {number}: garbled line {line!r}")
        if cells[0] not in by_about:
            raise DatasheetError(f"{path}, line {number}: row {cells[0]!r} is in no configuration")
        statuses[by_about[cells[0]]] = cells[-1].removesuffix(" (stretch)")
    missing = [row.name for row in rows if row.name not in statuses]
    if missing:
        raise DatasheetError(f"{path}: no line for {', '.join(missing)}")
    return statuses


def checkout_commit(folder):
    """The short commit of the git checkout that holds folder, or None outside one.

    This is the commit checked out when the datasheet is written, so the datasheet is
    made in the checkout whose sign-off run it reads, before anything else is committed.
    """
    result = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 and result.stdout.strip() else None


def read_report(path, config):
    try:
        report = json.loads(Path(path).read_text())
        items = report["checks"]["spec"]["items"]
        notes = report["checks"]["spec"]["notes"]
        verdict, version = report["verdict"], report["version"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a sign-off report ({error})") from error
    reasons = {}
    for item in items:
        if item.get("status") != "pass":
            reasons[item["name"]] = item.get("pending") or item.get("text", "")
    for note in notes:
        match = re.match(r"stretch row (\w+), [^:]+: (.+)$", note)
        if match:
            reasons[match.group(1)] = match.group(2)
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    commit = checkout_commit(Path(path).parent)
    return {"verdict": verdict, "version": version, "reasons": reasons,
            "run": f"{config} sign-off run of {stamp:%Y-%m-%d %H:%M} UTC" + (f" on commit {commit}" if commit else ""),
            "detail": f"signoff {version}, verdict {verdict}"}


def read_figures(path):
    """{name: [values]} of the "name = number" lines that a bench printed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from error
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {line.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}: {line.strip()!r} is not finite")
            figures.setdefault(match.group(1), []).append(value)
    return figures


def one_figure(figures, name, path):
    values = figures.get(name, [])
    if len(values) != 1:
        raise DatasheetError(f"{path}: {len(values)} lines of {name}, expected one")
    return values[0]


def cells_of_run(bench_dir):
    """(extracted, schematic) cells in the first cells.spice of a bench's runs."""
    runs = sorted(path for path in Path(bench_dir).glob("*/cells.spice"))
    if not runs:
        raise DatasheetError(f"{bench_dir}: no run with a cells.spice, so the netlist of its figures is unknown")
    extracted, schematic = [], []
    for line in runs[0].read_text().splitlines():
        match = MARKED_CELL.match(line)
        if match and not line.startswith("* The cells of"):
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        raise DatasheetError(f"{runs[0]}: no cell is named in it")
    return extracted, schematic


def words(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def netlist_words(extracted, schematic):
    if not extracted:
        return "schematic"
    if not schematic:
        return f"extracted {words(extracted)}"
    return f"extracted {words(extracted)}, rest schematic"


def row_source(row, spec_dir, measured):
    if row.bench == "model":
        if not measured:
            return "model"
        return "model from " + netlist_words(*cells_of_run(spec_dir / "model"))
    if row.bench == "logic":
        return "RTL in Icarus"
    if row.bench == "flow":
        return "routed logic, OpenROAD"
    if not measured:
        return "not run"
    return netlist_words(*cells_of_run(spec_dir / row.bench))


def where_words(where):
    """Corner and the conditions that a row adds, from a values.csv place."""
    corner, _, rest = where.replace(",", " ,").partition(" ")
    conditions = []
    for part in rest.split():
        name, equals, value = part.partition("=")
        if equals and name == "vdd":
            conditions.append(f"VDDA {value} V")
        elif equals and name == "temp":
            conditions.append(f"{value} °C")
        elif equals:
            conditions.append(f"{name} {value}")
    sampled = re.search(r"(\w+) of (\d+) samples", where)
    return corner, conditions, sampled


@dataclasses.dataclass
class Result:
    row: Row
    values: list
    cells: dict
    margin: float
    source: str
    status: str
    run: str


def results_of(tree, config, rows, corners, shown):
    """One Result a row, from a configuration's sign-off folder.

    corners are the configuration's own and shown those of the table; a
    corner that the configuration or the row leaves out reads n/a.
    """
    spec_dir = tree / config / "spec"
    report = read_report(tree / config / "report.json", config)
    values = read_values(spec_dir / "values.csv", rows)
    statuses = read_statuses(spec_dir / "table.md", rows)
    results = []
    for row in rows:
        found = values.get(row.name, [])
        status = statuses[row.name]
        if found and status.startswith("not measured"):
            raise DatasheetError(f"{spec_dir}: row {row.name} has values but reads {status!r}")
        if not found and not status.startswith("not measured"):
            raise DatasheetError(f"{spec_dir}: row {row.name} reads {status!r} but has no value")
        reason = report["reasons"].get(row.name)
        if not found:
            status = f"not measured: {reason}" if reason else "not measured"
        elif status.startswith("missed") and reason:
            status = f"{status}, pending: {reason}"

        # place each value at its corner
        cells = {}
        for where, value, _ in found:
            corner, conditions, sampled = where_words(where)
            if corner not in corners:
                raise DatasheetError(f"{spec_dir}: row {row.name} at unknown corner {corner!r}")
            cells.setdefault(corner, []).append((value, conditions, sampled))
        applies = [corner for corner in (row.corners or corners) if not row.samples or corner == "tt"]
        text = {}
        for corner in shown:
            if corner in cells:
                text[corner] = cell_words(cells[corner])
            elif corner not in applies:
                text[corner] = "n/a"
            elif not found:
                text[corner] = "not measured"
            else:
                raise DatasheetError(f"{spec_dir}: row {row.name} has no value at {corner}")
        numbers = [value for _, value, _ in found]
        results.append(Result(row=row, values=numbers, cells=text,
                              margin=worst_margin(row, numbers) if found else None,
                              source=row_source(row, spec_dir, bool(found)), status=status, run=report["run"]))
    return results, report


def cell_words(entries):
    values = sorted(value for value, _, _ in entries)
    _, conditions, sampled = entries[0]
    if sampled and len(values) == 2:
        text = f"{values[0]:.4g} to {values[1]:.4g} (mean ∓ 3σ, {sampled.group(2)} samples)" \
            if sampled.group(1) == "3sigma" else " / ".join(f"{value:.5g}" for value in values)
    elif sampled:
        text = f"{values[0]:.4g} ({sampled.group(1)}, {sampled.group(2)} samples)"
    else:
        text = " / ".join(f"{value:.5g}" for value in values)
    if conditions:
        text += " at " + ", ".join(conditions)
    return text


# Bench figures outside the rows

def power_split(spec_dir):
    """Power by supply from the convert run at tt, in mW."""
    path = spec_dir / "convert" / "tt" / "command.log"
    figures = read_figures(path)
    missing = [f"power_{supply}_mw" for supply, _, _ in POWER_SUPPLIES if f"power_{supply}_mw" not in figures]
    if "power_mw" not in figures:
        missing.insert(0, "power_mw")
    if missing:
        raise DatasheetError(f"{path}: convert at tt printed no {', '.join(missing)}, "
                             "so the power table cannot be split by supply")
    split = {supply: one_figure(figures, f"power_{supply}_mw", path) for supply, _, _ in POWER_SUPPLIES}
    total = one_figure(figures, "power_mw", path)
    if abs(sum(split.values()) - total) > POWER_SUM_TOLERANCE_MW:
        raise DatasheetError(f"{path}: the supplies add up to {sum(split.values()):.4f} mW, power_mw is {total:.4f}")
    return total, split


def logic_power(spec_dir, results):
    """The flow's power estimate in uW, or the reason it is missing."""
    path = spec_dir / "flow" / "tt" / "command.log"
    flow_rows = [result for result in results if result.row.bench == "flow"]
    if not path.is_file() and flow_rows and all(result.margin is None for result in flow_rows):
        return None, flow_rows[0].status
    return one_figure(read_figures(path), "power_uw", path), None


def model_figures(model_dir, corners):
    """{corner: {figure: value}} of the model bench, for the corners it ran at."""
    table = {}
    for corner in corners:
        path = Path(model_dir) / corner / "command.log"
        if not path.is_file():
            continue
        figures = read_figures(path)

        # a run that stopped printed nothing, and its corner stays unmeasured
        if not set(MODEL_FIGURES) & set(figures):
            continue
        table[corner] = {name: one_figure(figures, name, path) for name in MODEL_FIGURES}
    return table


def read_parameters(path):
    """The model's Parameters at one corner, and the unit sigma, from a parameters.json."""
    try:
        return model_fit.read_parameters(path)
    except MeasureError as error:
        raise DatasheetError(str(error)) from error


# Recorded runs

def section(text, name):
    start, end = f".. {name} start\n", f".. {name} end\n"
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise DatasheetError(f"the recorded runs hold no single {name} section")
    return text.split(start, 1)[1].split(end, 1)[0]


def list_table(text, columns, what):
    """Rows of the one list-table in a section, checked against its header."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == ".. list-table::"]
    if len(starts) != 1:
        raise DatasheetError(f"{what}: {len(starts)} list-tables, expected one")
    rows = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[len("     - "):].strip())
        elif line.strip() and not line.startswith("   :"):
            if line.startswith(" "):
                raise DatasheetError(f"{what}: garbled table line {line!r}")
            break
    if not rows or rows[0] != columns:
        raise DatasheetError(f"{what}: the header is not {', '.join(columns)}")
    for row in rows[1:]:
        if len(row) != len(columns):
            raise DatasheetError(f"{what}: {len(row)} cells in row {row}")
    if len(rows) < 2:
        raise DatasheetError(f"{what}: the table has no rows")
    return rows[1:]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what}: {text!r} is not finite")
    return value


def netlist_claim(text, what):
    claims = [word for word in ("schematic", "extracted") if word in text.split(".. list-table::")[0]]
    if len(claims) != 1:
        raise DatasheetError(f"{what}: the text must say whether the runs are schematic or extracted")
    return claims[0]


def sweep_points(text):
    """[(corner, input, code error in % FS)] of the input sweep, and its netlist; failed runs are left out."""
    body = section(text, "sweep")
    points, failed = [], []
    for corner, vin, result, error, _, _ in list_table(body, SWEEP_COLUMNS, "input sweep"):
        vin = number(vin, "input sweep")
        if result == "failed":
            failed.append((corner, vin))
            continue
        result = number(result, "input sweep")
        error = number(error, "input sweep")
        if abs(100 * (result - vin) / FULL_SCALE_V - error) > 2e-4:
            raise DatasheetError(f"input sweep: {corner} {vin:+.2f} V reads a code error of {error} % FS, "
                                 f"its result gives {100 * (result - vin) / FULL_SCALE_V:.4f}")
        points.append((corner, vin, error))
    if not points:
        raise DatasheetError("input sweep: no run gave a result")
    return points, failed, netlist_claim(body, "input sweep")


def line_residual(points):
    """Largest distance of the sweep's code errors from a straight line fitted to each corner."""
    worst = 0.0
    for corner in dict.fromkeys(corner for corner, _, _ in points):
        inputs, errors = zip(*[(vin, error) for name, vin, error in points if name == corner])
        if len(inputs) < 3:
            raise DatasheetError(f"input sweep: {len(inputs)} points at {corner}, too few for a line")
        fit = np.polyval(np.polyfit(inputs, errors, 1), inputs)
        worst = max(worst, float(np.max(np.abs(np.asarray(errors) - fit))))
    return worst


def mc_offsets(text):
    """Offsets in mV of the mismatch samples that gave a figure, the failed samples and the netlist."""
    body = section(text, "mc")
    offsets, failed, seen = [], [], set()
    for sample, offset, _, _ in list_table(body, MC_COLUMNS, "mismatch run"):
        if not sample.isdigit() or sample in seen:
            raise DatasheetError(f"mismatch run: sample {sample!r} is not a new sample number")
        seen.add(sample)
        if offset == "failed":
            failed.append(int(sample))
        else:
            offsets.append(number(offset, "mismatch run"))
    if len(offsets) < 2:
        raise DatasheetError("mismatch run: fewer than two samples gave an offset")
    return offsets, failed, netlist_claim(body, "mismatch run")


def spread(values):
    values = np.asarray(values, dtype=float)
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


# Ports as built

def rtl_ports(text):
    """{port: width} of the module header of the logic."""
    header = text.split(");", 1)[0]
    ports = {}
    for match in re.finditer(r"(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", header):
        high, low = match.group(2), match.group(3)
        ports[match.group(4)] = int(high) - int(low) + 1 if high else 1
    return ports


def subckt_ports(text, name):
    lines = []
    for line in text.splitlines():
        if lines and line.startswith("+"):
            lines.append(line[1:])
        elif lines:
            break
        elif re.match(rf"\.subckt\s+{name}\b", line, re.I):
            lines.append(line)
    if not lines:
        raise DatasheetError(f"no .subckt {name}")
    return " ".join(lines).split()[2:]


def check_ports(rtl_text, modulator_text):
    found = rtl_ports(rtl_text)
    if found != LOGIC_PORTS:
        raise DatasheetError(f"the logic's ports {found} differ from the datasheet's {LOGIC_PORTS}")
    ports = subckt_ports(modulator_text, "modulator")
    if ports != MODULATOR_PORTS:
        raise DatasheetError(f"the modulator's ports {' '.join(ports)} differ from the datasheet's")


# Model records

def spectrum(params):
    record = model.sine_record(params, "precise", SINE_AMPLITUDE_V, SINE_PERIODS, SINE_CONVERSIONS, dwa=True)
    amplitude = np.abs(np.fft.rfft(record - record.mean())) * 2 / record.size
    rate = conversion_rate("precise")
    frequency = np.arange(amplitude.size) * rate / record.size
    level = 20 * np.log10(np.maximum(amplitude, 1e-12) / (FULL_SCALE_V / 2))
    return frequency, level, model.sndr_db(record, SINE_PERIODS)


def sndr_levels(params):
    return {mode: input_range.sndr_against_level(params, mode, LEVELS_DBFS, LEVEL_CONVERSIONS)
            for mode in ("precise", "fast")}


def zero_repeatability(params, mode, conversions):
    """Mean and sigma in volts of back-to-back conversions of 0 V, with the model's noise."""
    cycles = model.CYCLES[mode]
    modulator = model.Modulator(params, dwa=True, seed=model.NOISE_SEED)
    volts = [model.code_to_voltage(model.result(modulator.convert(np.zeros(cycles)), cycles), cycles)
             for _ in range(conversions)]
    return float(np.mean(volts)), float(np.std(volts, ddof=1))


def conversion_rate(mode):
    return model.CLOCK_HZ / (model.CYCLES[mode] + model.RESET_CYCLES)


# Plots

def new_axes():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=PLOT_SIZE_IN, dpi=PLOT_DPI)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return plt, figure, axes


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    plt.close(figure)
    progress(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def plot_spectrum(path, frequency, level, sndr):
    plt, figure, axes = new_axes()
    axes.plot(frequency[1:] / 1e3, level[1:], linewidth=0.7)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Level (dBFS)")
    axes.set_title(f"Precise, DWA, 0.9 V sine, model at {MODEL_CORNER}: SNDR {sndr:.1f} dB", fontsize=10)
    axes.set_xlim(0, frequency[-1] / 1e3)
    save(plt, figure, path)


def plot_levels(path, table, range_dbfs):
    plt, figure, axes = new_axes()
    for mode, marker in (("precise", "o"), ("fast", "s")):
        axes.plot(LEVELS_DBFS, table[mode], marker=marker, markersize=4, label=f"{mode}, DWA")
    axes.axvline(0, color="black", linewidth=0.6)
    axes.axvline(range_dbfs, color="tab:red", linewidth=0.8, linestyle="--",
                 label=f"input range, {range_dbfs:+.2f} dBFS")
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"SNDR against input level, model at {MODEL_CORNER}", fontsize=10)
    axes.legend()
    save(plt, figure, path)


def plot_code_error(path, points, netlist):
    plt, figure, axes = new_axes()
    for corner in dict.fromkeys(corner for corner, _, _ in points):
        chosen = sorted((vin, error) for name, vin, error in points if name == corner)
        axes.plot(*zip(*chosen), marker="o", markersize=4, label=corner)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("Input (V)")
    axes.set_ylabel("Code error (% FS)")
    axes.set_title(f"Code error against input, fast, {netlist} (make sweep)", fontsize=10)
    axes.legend()
    save(plt, figure, path)


def plot_offsets(path, offsets):
    plt, figure, axes = new_axes()
    low, high = math.floor(min(offsets)), math.ceil(max(offsets))
    axes.hist(offsets, bins=np.arange(low, high + 1.0, 0.5), edgecolor="black", linewidth=0.5)
    mean, sigma, _ = spread(offsets)
    axes.axvline(mean, color="black", linewidth=0.8, label=f"mean {mean:+.2f} mV")
    axes.axvline(mean - 3 * sigma, color="black", linestyle="--", linewidth=0.8, label=f"mean ∓ 3σ, σ {sigma:.2f} mV")
    axes.axvline(mean + 3 * sigma, color="black", linestyle="--", linewidth=0.8)
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.legend(fontsize=8)
    axes.set_xlabel("Offset (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"Whole-converter offset at 0 V, {len(offsets)} mismatch samples (make mc)", fontsize=10)
    save(plt, figure, path)


# Document

def escape(text):
    """Text from the sign-off, safe inside reStructuredText."""
    return re.sub(r"([|*`\\])", r"\\\1", str(text))


def list_table_text(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        if len(row) != len(header):
            raise DatasheetError(f"a table row of {len(row)} cells under {len(header)} headings")
        lines.append(f"   * - {escape(row[0])}")
        lines += [f"     - {escape(cell)}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def open_rows_words(results):
    """A sentence on the rows of a table that were not measured or missed, if any."""
    unmeasured = [result.row.name for result in results if result.margin is None]
    missed = [result.row.name for result in results if result.margin is not None and result.margin < 0]
    parts = []
    if unmeasured:
        parts.append(f"{words(unmeasured)} {'was' if len(unmeasured) == 1 else 'were'} not measured")
    if missed:
        parts.append(f"{words(missed)} {'was' if len(missed) == 1 else 'were'} missed")
    if not parts:
        return "Every row of this table was measured and met.\n\n"
    return "In this run " + ", and ".join(parts) + ", as the Status column says.\n\n"


def result_rows(results, corners):
    rows = []
    for result in results:
        row = result.row
        unit = f" ({row.unit})" if row.unit else ""
        name = f"{row.about}{unit}" + (", stretch" if row.stretch else "")
        margin_text = "none" if result.margin is None else f"{result.margin:+.4g}"
        rows.append([name, row.limit] + [result.cells[corner] for corner in corners]
                    + [margin_text, result.source, result.status])
    return rows


def measured(results, name):
    for result in results:
        if result.row.name == name:
            return result
    raise DatasheetError(f"no row {name}")


def document(facts):
    """The datasheet as reStructuredText."""
    corners = facts["corners"]
    out = []
    add = out.append
    add(".. Generated by ``make datasheet`` (scripts/datasheet.py) from the sign-off folders\n"
        f"   {facts['tree_words']}, the configurations in signoff/,\n"
        "   the sweep and mc sections of doc/recorded_runs.rst, rtl/nowel_tally_logic.sv and\n"
        "   analog/modulator.spice. Edit the script, not this file.\n\n")
    add("nowel-tally datasheet\n=====================\n\n")
    add("nowel-tally is a second-order incremental delta-sigma ADC with a 3-bit quantizer and "
        "data-weighted averaging (DWA), built on IHP SG13G2 as the auxiliary converter of a radio "
        "transceiver. It digitises the RSSI and transmit-detector voltages and the DC residues of the "
        "radio's calibrations. You clock it at 6.144 MHz and choose for each conversion between the fast "
        "speed (64 cycles) and the precise speed (256 cycles). Full scale is 2 V differential around "
        "VCM = 1.5 V. The analog core runs from VDDA (3.0 to 3.6 V) on sg13_hv devices, the conversion "
        "control from VDDD (1.08 to 1.32 V) on sg13g2_stdcell, over -40 to 85 °C.\n\n")
    add("Every figure below says whether it comes from the behavioural model, the schematic or the "
        "extracted layout, and which run made it. The model's noise terms are estimates from ngspice "
        ".noise, because ngspice devices are silent in transient.\n\n")

    # pins
    add("Pins\n----\n\n")
    add(list_table_text(["Pin", "Direction", "Level", "Use"], [list(pin) for pin in PINS], [18, 10, 16, 56]))
    add("\nThe modulator and the logic are joined inside the IP by these nets, which you do not connect:\n\n")
    add(list_table_text(["Net", "From", "To", "Use"], [list(net) for net in NETS], [16, 24, 24, 36]))
    add("\nThe ports above were checked against the logic's RTL and the modulator's netlist when this "
        "file was written.\n\n")

    # timing
    add("Timing\n------\n\n")
    add("One cycle is 162.76 ns. phi1 follows CLK high and phi2 follows CLK low, each with a non-overlap "
        "gap, and phi1d and phi2d are the delayed bottom-plate phases.\n\n")
    add(list_table_text(["Time from CLK rise", "Event"], [list(event) for event in TIMING], [20, 80]))
    gap, reset = facts["timing_rows"]["nonoverlap"], facts["timing_rows"]["adder_reset_delay"]
    if "missing" in gap:
        add(f"\nThe non-overlap gap was not measured in the last sign-off run ({escape(gap['missing'])}).")
    else:
        add(f"\nIn the {gap['run']}, the gap between a delayed phase's fall and the other phase's rise was "
            f"{gap['low']:.3g} to {gap['high']:.3g} ns over the corners ({gap['source']}).")
    if "missing" in reset:
        add(f" The delay from the strobe to phi_a was not measured ({escape(reset['missing'])}).\n\n")
    else:
        add(f" phi_a started {reset['low']:.3g} to {reset['high']:.3g} ns after the strobe "
            f"({reset['source']}).\n\n")

    # conversion sequence
    add("Conversion sequence\n-------------------\n\n")
    add("Hold RST_N low while VDDA and VDDD ramp, and start CLK once both are in range. While the logic "
        "is in reset, CM_RST ties both integrators' common-mode control to its replica level, so that "
        "the capacitors of the common-mode loops start charged. The integrator outputs sit at a rail "
        "while the tie is on and are back at the common mode within a cycle of its release, about five "
        "cycles before the first integration cycle (schematic, convert bench at tt). RST_N, START and "
        "MODE pass through two-flop synchronisers, so they may change at any time.\n\n")
    add("A conversion is two reset cycles (R1 and R2, INT_RST high) followed by N integration cycles. "
        "BUSY rises with R1. The logic counts the code of each integration cycle at the next CLK rise. "
        "The rise that ends the last integration cycle counts its code, and DATA and DATA_MODE load at "
        "the rise after it, with a one-cycle VALID pulse. BUSY falls at that rise, so a result that you "
        "read when BUSY falls is the new one. While START "
        "stays high the next conversion follows without a lost cycle, and a single START pulse gives "
        "exactly one result.\n\n")
    conversions = []
    for mode in ("fast", "precise"):
        cycles = model.CYCLES[mode]
        frame = cycles + model.RESET_CYCLES
        conversions.append([mode, str(int(mode == "precise")), str(cycles), f"{frame}",
                            f"{1e6 * frame / model.CLOCK_HZ:.1f} µs", f"{conversion_rate(mode) / 1e3:.1f} kS/s",
                            f"{model.full_scale_code(cycles):,}"])
    add(list_table_text(["Speed", "MODE", "N", "Cycles a conversion", "Conversion time", "Rate",
                         "Full-scale code"], conversions))
    zero = [f"{round(model.ideal_code(0.0, model.CYCLES[mode])):,} at {mode} speed" for mode in ("fast", "precise")]
    add("\nA result D stands for the differential input v = 2 D / (7 N (N + 1) (N + 2) / 6) - 1, in "
        f"volts, so 0 V reads {zero[0]} and {zero[1]}.\n\n")

    # results
    add("Results against the specification\n---------------------------------\n\n")
    add("The first table holds every row of the specification, with the drawn int1's settling from its "
        "own configuration, and the second the project's own rows. "
        "Margin is the distance from the worst figure to the nearer limit, in the row's unit, and is "
        "negative where the row is missed. n/a marks a corner at which the row is not defined, because "
        "the row names its own corners or holds mismatch samples at tt. Source names the netlist that "
        "the bench simulated: extracted cells come from Magic's capacitance extraction of the drawn "
        "layout, and every other block is a schematic with estimated wire loads. "
        f"The code and gain errors were taken with {SOURCE_RESISTANCES}. {REFERENCE_RESISTANCE_GAIN}\n\n")
    header = ["Row", "Limit"] + corners + ["Margin", "Source", "Status"]
    widths = [22, 8] + [8] * len(corners) + [7, 14, 17]
    for title, results in facts["result_tables"]:
        add(f"{title}\n{'~' * len(title)}\n\n")
        runs = sorted({result.run for result in results})
        add("Every figure in this table is from the "
            + " and the ".join(f"{run} ({facts['run_details'][run]})" for run in runs) + ".\n\n")
        add(list_table_text(header, result_rows(results, corners), widths))
        add("\n")
        add(open_rows_words(results))

    # model
    add("Dynamic performance\n-------------------\n\n")
    add(f"The SNDR figures come from the behavioural model, which takes its parameters at each corner "
        f"from block simulations of the same run: the loop filter's gains, leaks and offsets and the adder's "
        f"weights from transient runs of the integrators and the quantizer, the noise spectrum of the first "
        f"integrator (flicker noise included, as one sequence over the record) and the noise of a comparator's "
        f"preamplifier from .noise, kT/C estimates of the second integrator, the adder and the latch, and the "
        f"DAC unit mismatch from the kit's cap_cmim sigma at the drawn unit size. Each SNDR is that of a "
        f"{SINE_AMPLITUDE_V} V sine with {SINE_PERIODS} periods in {SINE_CONVERSIONS} back-to-back "
        f"conversions.\n\n")
    limits = facts["input_range"]
    add(f"The input range is {limits['dc_negative_v']:+.3f} to {limits['dc_positive_v']:+.3f} V differential for "
        f"DC inputs and {limits['sine_amplitude_v']:.3f} V of amplitude for a sine "
        f"({20 * math.log10(limits['sine_amplitude_v'] / (FULL_SCALE_V / 2)):+.2f} dBFS), from the model with the "
        f"{MODEL_CORNER} parameters at both speeds. Within it both integrators stay inside the "
        f"{input_range.SWING_V:.1f} V differential swing of their OTAs. Beyond it the model's integrators leave "
        f"that swing, so the rows of this datasheet hold only within the range. The code "
        f"{'is monotonic and saturates' if limits['monotonic'] else 'is NOT monotonic'} for DC inputs out to "
        f"±{input_range.DC_SPAN_V} V.\n\n")
    model_rows = []
    for corner in corners:
        figures = facts["model_figures"].get(corner)
        if figures is None:
            model_rows.append([corner] + ["not measured"] * 7)
            continue
        model_rows.append([corner] + [f"{figures[name]:.2f}" for name in MODEL_FIGURES[:4]]
                          + [f"{figures['gain_error_pct']:+.3f}", f"{figures['offset_mv']:+.3f}",
                             f"{figures['int1_noise_uv']:.1f} / {figures['comparator_noise_uv']:.1f}"])
    add(list_table_text(["Corner", "Precise (dB)", "Fast (dB)", "Precise, no DWA (dB)", "Fast, no DWA (dB)",
                         "Gain error (%)", "Offset (mV)", "Noise, int1 / comparator (µV rms)"], model_rows))
    add(f"\nThese figures are from the {facts['model_run']}."
        f" The gain errors were taken with {SOURCE_RESISTANCES}; every further 10 Ω on VREFP and on VREFN"
        " adds about 0.1 % (Results against the specification).\n\n")
    add(f".. figure:: spectrum.png\n   :alt: Output spectrum at precise speed\n\n"
        f"   Spectrum of the precise record with DWA, model with the {MODEL_CORNER} parameters "
        f"(0.9 V sine, {SINE_PERIODS} periods in {SINE_CONVERSIONS} conversions at "
        f"{conversion_rate('precise') / 1e3:.1f} kS/s, no window). Its SNDR is {facts['spectrum_sndr']:.2f} dB, "
        "and its noise terms are .noise estimates. "
        f"Parameters from the {facts['model_run']}.\n\n")
    add(f".. figure:: sndr_level.png\n   :alt: SNDR against input level\n\n"
        f"   SNDR against input level at both speeds with DWA, model with the {MODEL_CORNER} parameters, "
        f"{LEVEL_CONVERSIONS} conversions a point, {SINE_PERIODS} periods of the sine and noise terms from "
        "estimates. 0 dBFS is a 1 V amplitude, and the dashed line is the input range. Parameters from the "
        f"{facts['model_run']}.\n\n")

    # static accuracy
    sweep = facts["sweep"]
    add("Static accuracy\n---------------\n\n")
    add(f"The input sweep converts {sweep['count']} DC inputs from -0.95 to +0.95 V at fast speed, one "
        f"transient each, on the {sweep['netlist']} with the installed ngspice. The code error is "
        f"(result - input) / 2 V, and its largest size is {sweep['worst']:.4f} % FS. A straight line "
        f"through each corner's points leaves at most {sweep['bent']:.4f} % FS, so the rest is gain and "
        f"offset error.{sweep['failed_words']}\n\n")
    add(".. figure:: code_error.png\n   :alt: Code error against input\n\n"
        f"   Code error against input at fast speed, {sweep['netlist']}, from the input sweep of make sweep "
        f"(Recorded runs, Input sweep), corners {words(sweep['corners'])}.\n\n")

    # offset
    mc = facts["mc"]
    offset = measured(facts["result_tables"][0][1], "offset")
    add("Offset\n------\n\n")
    if offset.values:
        before = (f"{offset.cells['tt']}, margin {offset.margin:+.3g} mV against the specification's "
                  f"{offset.row.limit} mV ({offset.source}, {offset.run})")
    else:
        before = f"not measured in the last sign-off run ({escape(offset.status)})"
    add("Before trim, the input-referred offset has two records. The offset row holds the first "
        "integrator alone, whose offset reaches the output unscaled, over 20 mismatch samples at tt: "
        f"{before}. The whole converter's mismatch run (make mc) converts 0 V at fast speed in "
        f"{mc['count']} samples on the {mc['netlist']}: mean {mc['mean']:+.2f} mV, σ {mc['sigma']:.2f} mV, "
        f"abs(mean) + 3σ {mc['bound']:.2f} mV.{mc['failed_words']}\n\n")
    add(".. figure:: offset_histogram.png\n   :alt: Offset histogram\n\n"
        f"   Offset of the whole converter at 0 V, fast, tt, {mc['count']} mismatch samples on the "
        f"{mc['netlist']}, from make mc (Recorded runs, Whole-converter mismatch). The dashed lines are "
        "mean ∓ 3σ.\n\n")
    add("After trim, you subtract a zero-input conversion from every later result. The systematic "
        "offset then cancels, and what is left is the repeatability of the conversion that you "
        "subtracted. The table gives it from the model, whose noise terms are the .noise estimates of "
        f"its corner, as the σ of {TRIM_CONVERSIONS} back-to-back conversions of 0 V at each speed. "
        "The difference of two conversions carries √2 times that σ, which is the offset left after "
        "trim.\n\n")
    add(list_table_text(["Corner", "Speed", "Conversions", "Mean, removed by trim (mV)", "σ of one conversion (µV)",
                         "Left after trim, rms (µV)"], facts["trim_rows"]))
    drift = ", ".join(f"{facts['model_figures'][corner]['offset_mv']:+.3f} mV at {corner}" for corner in TRIM_CORNERS)
    add(f"\nThe model's parameters are from the {facts['model_run']}. Its first-integrator offset is "
        f"{drift}, so take the zero-input conversion at the supply and temperature at which you "
        "convert.\n\n")

    # power
    power = facts["power"]
    add("Power\n-----\n\n")
    add(f"The power of the transistors is the mean over the convert bench's three conversions at tt "
        f"({power['source']}), from the {power['run']}. The logic runs in d_cosim there and draws no "
        "power, so its own figure is the OpenROAD estimate of the routed logic at typical, which is not "
        "part of the row.\n\n")
    add(power_table(power["rows"]))
    add(f"\nThe specification's row holds the transistors' total, {power['total']:.4g} mW against at most "
        f"{power['limit']:g} mW (margin {power['limit'] - power['total']:+.4g} mW).\n\n")

    # layout
    add("Layout\n------\n\n")
    add("The first integrator (int1) is drawn in Magic: its OTA, CMFB, sampling switches and DAC units, "
        "with the units in common centroid. Its own configuration checks it with the kit's DRC and LVS "
        f"and simulates its settling as extracted ({facts['int1_run']}). The level shifters, the "
        "comparators and the second integrator stay schematic.\n\n")
    add(f".. figure:: {LAYOUT_PLOT}\n   :alt: Layout of int1\n\n"
        "   Layout of the drawn int1, plotted by make plot from the GDS that make layout draws.\n")
    return "".join(out)


def power_table(rows):
    return list_table_text(["Supply", "What draws it", "Power at tt", "Source"], rows, [18, 44, 14, 24])


# Main

def model_run_words(model_dir, tree, signoff_run):
    """The run that made the model's figures: the sign-off's own, or a signoff sim of the model bench."""
    if Path(model_dir).is_relative_to(tree / "nowel_tally"):
        return signoff_run
    log = Path(model_dir) / MODEL_CORNER / "command.log"
    stamp = datetime.datetime.fromtimestamp(log.stat().st_mtime, datetime.timezone.utc)
    return f"signoff sim run of the model bench alone, {stamp:%Y-%m-%d %H:%M} UTC"


def shown_path(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def gather(tree, model_dir):
    """Every input of the datasheet, read and checked before anything is written."""
    corners = corner_names(LIMITS)
    spec_rows = rows_of(LIMITS)
    project_rows = rows_of(CONFIGURATIONS[0][1])
    int1_rows = rows_of(CONFIGURATIONS[1][1])
    progress(f"{len(spec_rows)} specification rows, {len(project_rows)} project rows, {len(int1_rows)} int1 rows")

    # sign-off results
    main_results, main_report = results_of(tree, "nowel_tally", spec_rows + project_rows, corners, corners)
    int1_results, int1_report = results_of(tree, "int1", int1_rows, corner_names(CONFIGURATIONS[1][1]), corners)
    spec_names = {row.name for row in spec_rows}
    spec_results = [result for result in main_results if result.row.name in spec_names] + int1_results
    own_results = [result for result in main_results if result.row.name not in spec_names]
    details = {report["run"]: report["detail"] for report in (main_report, int1_report)}
    progress(f"{main_report['run']}, {main_report['detail']}")
    progress(f"{int1_report['run']}, {int1_report['detail']}")

    # timing rows
    timing = {}
    for name in ("nonoverlap", "adder_reset_delay"):
        result = measured(main_results, name)
        timing[name] = {"low": min(result.values), "high": max(result.values), "source": result.source,
                        "run": result.run} if result.values else {"missing": result.status}

    # power
    spec_dir = tree / "nowel_tally" / "spec"
    total, split = power_split(spec_dir)
    power_row = measured(main_results, "power")
    logic_uw, logic_missing = logic_power(spec_dir, main_results)
    rows = [[label, use, f"{split[supply]:.4f} mW", power_row.source] for supply, label, use in POWER_SUPPLIES]
    rows.append(["Total of the transistors", "the specification's power row", f"{total:.4f} mW", power_row.source])
    rows.append(["VDDD", "conversion control (logic)",
                 f"{logic_uw / 1e3:.4f} mW" if logic_uw is not None else "not measured",
                 "OpenROAD estimate, routed logic" if logic_uw is not None else logic_missing])
    if logic_uw is not None:
        rows.append(["All", "transistors and logic", f"{total + logic_uw / 1e3:.4f} mW", "sum of the above"])
    power = {"rows": rows, "total": total, "limit": power_row.row.maximum, "source": power_row.source,
             "run": power_row.run}
    progress(f"power at tt: {total:.4f} mW, logic {logic_uw if logic_uw is not None else 'not measured'} uW")

    # model
    figures = model_figures(model_dir, corners)
    params = {}
    for corner in TRIM_CORNERS + (MODEL_CORNER,):
        path = Path(model_dir) / corner / "parameters.json"
        if corner not in figures or not path.is_file():
            raise DatasheetError(f"{path.parent}: no model run with parameters.json and its figures at {corner}")
        params[corner] = read_parameters(path)[0]
    model_run = model_run_words(model_dir, tree, measured(main_results, "sndr_precise").run)
    progress(f"model parameters at {', '.join(sorted(params))} from {model_dir}")

    # recorded runs
    try:
        record = RECORD.read_text()
    except OSError as error:
        raise DatasheetError(f"{RECORD}: {error}") from error
    points, sweep_failed, sweep_netlist = sweep_points(record)
    offsets, mc_failed, mc_netlist = mc_offsets(record)
    mean, sigma, bound = spread(offsets)
    progress(f"recorded runs: {len(points)} sweep points, {len(offsets)} mismatch samples")

    # ports and the layout plot
    check_ports(RTL.read_text(), MODULATOR.read_text())
    if not (ROOT / "doc" / LAYOUT_PLOT).is_file():
        raise DatasheetError(f"doc/{LAYOUT_PLOT} is missing: run make plot")

    return {
        "corners": corners,
        "tree_words": " and ".join(shown_path(tree / name) for name, _ in CONFIGURATIONS),
        "result_tables": [("Specification", spec_results), ("Project rows", own_results)],
        "run_details": details,
        "int1_run": f"{int1_report['run']}, {int1_report['detail']}",
        "timing_rows": timing,
        "power": power,
        "model_figures": figures,
        "params": params,
        "model_run": model_run,
        "sweep": {"points": points, "count": len({vin for _, vin, _ in points}),
                  "worst": max(abs(error) for _, _, error in points), "bent": line_residual(points),
                  "netlist": sweep_netlist,
                  "corners": list(dict.fromkeys(corner for corner, _, _ in points)),
                  "failed_words": f" {len(sweep_failed)} runs failed and are left out." if sweep_failed else ""},
        "mc": {"offsets": offsets, "count": len(offsets), "mean": mean, "sigma": sigma, "bound": bound,
               "netlist": mc_netlist,
               "failed_words": f" Samples {words([str(s) for s in mc_failed])} failed and are left out."
               if mc_failed else ""},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tree", nargs="?", type=Path, default=ROOT / "build" / "signoff",
                        help="sign-off folder holding nowel_tally/ and int1/")
    parser.add_argument("--model-runs", type=Path,
                        help="folder of the model bench's corner runs (default TREE/nowel_tally/spec/model)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for datasheet.rst and the plots")
    args = parser.parse_args(argv)
    tree = args.tree.resolve()
    model_dir = (args.model_runs or tree / "nowel_tally" / "spec" / "model").resolve()
    began = time.process_time()

    try:
        facts = gather(tree, model_dir)

        # model records
        frequency, level, sndr = spectrum(facts["params"][MODEL_CORNER])
        printed = facts["model_figures"][MODEL_CORNER]["sndr_precise_db"]
        if abs(sndr - printed) > 0.01:
            raise DatasheetError(f"the {MODEL_CORNER} parameters give {sndr:.3f} dB, the model bench printed "
                                 f"{printed:.3f} dB: parameters.json is not from the same run")
        facts["spectrum_sndr"] = sndr
        progress(f"spectrum at {MODEL_CORNER}: {sndr:.2f} dB, {time.process_time() - began:.1f} s of CPU so far")
        levels = sndr_levels(facts["params"][MODEL_CORNER])
        progress(f"SNDR at {len(LEVELS_DBFS)} levels, {time.process_time() - began:.1f} s of CPU so far")
        try:
            facts["input_range"] = input_range.input_range(facts["params"][MODEL_CORNER])
        except ValueError as error:
            raise DatasheetError(f"input range at {MODEL_CORNER}: {error}") from error
        progress(f"input range {facts['input_range']}, {time.process_time() - began:.1f} s of CPU so far")
        trim = []
        for corner in TRIM_CORNERS:
            for mode in ("fast", "precise"):
                mean, sigma = zero_repeatability(facts["params"][corner], mode, TRIM_CONVERSIONS)
                trim.append([corner, mode, str(TRIM_CONVERSIONS), f"{1e3 * mean:+.3f}", f"{1e6 * sigma:.2f}",
                             f"{1e6 * math.sqrt(2) * sigma:.2f}"])
        facts["trim_rows"] = trim
        progress(f"zero-input repeatability, {time.process_time() - began:.1f} s of CPU so far")

        # write the plots and the document
        args.out.mkdir(parents=True, exist_ok=True)
        plot_spectrum(args.out / "spectrum.png", frequency, level, sndr)
        plot_levels(args.out / "sndr_level.png", levels,
                    20 * math.log10(facts["input_range"]["sine_amplitude_v"] / (FULL_SCALE_V / 2)))
        plot_code_error(args.out / "code_error.png", facts["sweep"]["points"], facts["sweep"]["netlist"])
        plot_offsets(args.out / "offset_histogram.png", facts["mc"]["offsets"])
        text = document(facts)
        (args.out / "datasheet.rst").write_text(text)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    progress(f"wrote {args.out / 'datasheet.rst'}, {time.process_time() - began:.1f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
