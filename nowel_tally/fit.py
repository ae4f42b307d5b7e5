"""Model parameters from open-loop block runs."""

import dataclasses
import fcntl
import functools
import hashlib
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from nowel_tally import model, phases
from nowel_tally.measure import MeasureError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

PERIOD_NS = 1e3 / 6.144
# The supplies ramp in 100 ns, CLK starts at 150 ns and the power-up hold is
# released two clock rises later, as the converter's logic does. Released
# before the first clock edge, the phases started on the integrators' release
# transient, the adder plates went 0.5 V below ground at the first edge and
# the run at ff_cold stopped there (design notes, "Loop filter runs that
# stopped at ff_cold").
RAMP_NS = 100.0
FIRST_EDGE_NS = 150.0
TIE_RELEASE_NS = FIRST_EDGE_NS + 2 * PERIOD_NS + 1.0
RESET_CYCLES = 5
STEP_CYCLES = 16
SELECT_AT_NS = 20.0
EDGE_NS = 0.2
STEP_INPUTS = (-0.8, 0.0, 0.8)
# The run at 0 V does not follow the loop. Its DAC counts hold x1 near +0.2 V
# or -0.2 V for several cycles at a time, so that x2 sweeps -0.5 to +0.6 V and
# the second integrator's leak of a few 1e-5 stands clear of the fit's noise.
# Under the loop's own selects x2 stays within 0.2 V, and a fitted leak2 came
# out either side of 1 from one corner to the next.
SWEEP_COUNTS = (2, 4, 3, 5, 5, 3, 4, 3, 4, 3, 2, 3, 3, 4, 3, 4)
GUARD_S = 1e-9
PHASE1_GUARD_S = 4e-9
LEAK_ROUNDING = 1e-9
# Integration settings: the first, then those a run that stops gets, none looser
SETTINGS = [("method=gear reltol=1e-3", 1.0), ("method=trap reltol=1e-3", 1.0), ("method=gear reltol=1e-3", 0.5),
            ("method=gear reltol=1e-3", 0.1)]
# Both the convert and the model bench fit the loop filter at each corner from
# the same three runs, so they share one set, made by whichever comes first.
SHARED_RUNS = ROOT / "build" / "loop_filter"
# the source resistances of the convert bench
REFERENCE_OHMS = 10
INPUT_OHMS = 100


def cycle_start_ns(cycle):
    return FIRST_EDGE_NS + cycle * PERIOD_NS


def select_sources(masks, vdd_name="vdd"):
    """Seven select sources that hold each cycle's mask from 20 ns into its phi1."""
    lines = []
    for unit in range(7):
        level = 0
        points = [(0.0, 0)]
        for index, mask in enumerate(masks):
            new = mask >> unit & 1
            if new != level:
                at = cycle_start_ns(RESET_CYCLES + index) + SELECT_AT_NS
                points += [(at, level), (at + EDGE_NS, new)]
                level = new
        pwl = " ".join(f"{t:.3f}n {{{vdd_name}*{v}}}" for t, v in points)
        lines.append(f"vsel{unit} sel{unit}s 0 pwl({pwl})\nrsel{unit} sel{unit}s sel{unit} 50")
    return "\n".join(lines)


def step_deck(header, netlist, vin, masks, setting=None, breakpoints=None):
    """The first integrator alone, fed a DC input and a select sequence."""
    options, max_step_ns = setting or SETTINGS[0]
    breaks = ""
    if breakpoints:
        breaks = ("* breakpoints at the phase edges and through the latch regeneration\n"
                  + phases.breakpoint_source(breakpoints, FIRST_EDGE_NS) + "\n")
    cycles = RESET_CYCLES + len(masks)
    stop_ns = cycle_start_ns(cycles) + 10.0
    taps = " ".join(f"xquant.r{unit}p xquant.r{unit}n" for unit in range(7))
    tap_differences = " ".join(f"v(xquant.r{unit}p)-v(xquant.r{unit}n)" for unit in range(7))
    return f"""First integrator steps
.include {header}
.include {netlist}
.include {ROOT / 'analog' / 'int2.spice'}
.include {ROOT / 'analog' / 'quantizer.spice'}

.param tclk={PERIOD_NS:.4f}n edge={EDGE_NS}n

* supplies, references and input, ramped from zero, with the converter's source resistances
vdda vdda 0 pwl(0 0 {RAMP_NS}n {{vdd}})
vrefps vrefps 0 pwl(0 0 {RAMP_NS}n 2.0)
rrefp vrefps vrefp {REFERENCE_OHMS}
vrefns vrefns 0 pwl(0 0 {RAMP_NS}n 1.0)
rrefn vrefns vrefn {REFERENCE_OHMS}
vcms vcms 0 pwl(0 0 {RAMP_NS}n 1.5)
rcm vcms vcm {REFERENCE_OHMS}
vinps vinps 0 pwl(0 0 {RAMP_NS}n {1.5 + vin / 2:.6f})
rinp vinps vinp {INPUT_OHMS}
vinns vinns 0 pwl(0 0 {RAMP_NS}n {1.5 - vin / 2:.6f})
rinn vinns vinn {INPUT_OHMS}

* bias cell, feeding both OTAs and the seven comparators
xbias vdda 0 ib ib2 ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 ib_cmp6 bias

* clock from a 50-ohm source through the converter's own level shifter and phase generator
vddd vddd 0 pwl(0 0 {RAMP_NS}n {{vddd}})
vclk clks 0 pulse(0 {{vddd}} {FIRST_EDGE_NS}n {{edge}} {{edge}} {{tclk/2-edge}} {{tclk}})
rclk clks clk 50
xlclk clk clk_hv clk_hvb vddd vdda 0 level_up
xphase clk_hv p1 p1b p1d p1db p2 p2b p2d p2db pa pab strobe strobeb vdda 0 phase_gen

* reset, released 1 ns after a clock rise, and the power-up tie
vrst rsts 0 pwl(0 0 {RAMP_NS}n {{vdd}} {cycle_start_ns(RESET_CYCLES) + 1:.3f}n {{vdd}} {cycle_start_ns(RESET_CYCLES) + 1 + EDGE_NS:.3f}n 0)
rrst rsts rst 50
vcmrst cmrsts 0 pwl(0 0 {RAMP_NS}n {{vdd}} {TIE_RELEASE_NS}n {{vdd}} {TIE_RELEASE_NS + EDGE_NS}n 0)
rcmrst cmrsts cmrst 50
vcmrstb cmrstbs 0 pwl(0 0 {TIE_RELEASE_NS}n 0 {TIE_RELEASE_NS + EDGE_NS}n {{vdd}})
rcmrstb cmrstbs cmrstb 50

* selects of each cycle
{select_sources(masks)}

{breaks}
* first integrator
xint1 vinp vinn vrefp vrefn vcm sel0 sel1 sel2 sel3 sel4 sel5 sel6 rst cmrst cmrstb
+ p1 p1b p1d p1db p2 p2b p2d p2db ib x1p x1n vdda 0 int1

* second integrator
xint2 x1p x1n vcm rst cmrst cmrstb p1 p1b p1d p1db p2 p2b p2d p2db ib2 x2p x2n vdda 0 int2

* quantizer: adder, ladder and the seven comparators
xquant vinp vinn x1p x1n x2p x2n vrefp vrefn vcm p2 p2b p2d p2db pa pab strobe
+ ib_cmp0 ib_cmp1 ib_cmp2 ib_cmp3 ib_cmp4 ib_cmp5 ib_cmp6
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 vdda vddd 0 quantizer

.control
set num_threads=1
set wr_singlescale
option {options}
save x1p x1n x2p x2n p2 xquant.yp xquant.yn {taps}
tran 0.1n {stop_ns:.3f}n 0 {max_step_ns}n uic
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let y = v(xquant.yp) - v(xquant.yn)
wrdata steps.txt x1 x2 y v(p2)
wrdata taps.txt {tap_differences}
.endc
.end
"""


def falls(time, value, level):
    above = value >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase2_ends(path, cycles):
    """x1, x2 and the adder sum at the end of the last reset phi2 and of every integration phi2.

    Each phi2 ends within a few ns of the next clock rise, so the fall of
    phi2 nearest to each rise is taken.
    """
    time, x1, x2, y, phase = read_wrdata(path, columns=5)
    if phase.max() < 1.0:
        raise MeasureError(f"{path}: phi2 never rises")
    ends = falls(time, phase, 0.5 * phase.max())
    values = []
    for cycle in range(RESET_CYCLES, RESET_CYCLES + cycles + 1):
        rise = cycle_start_ns(cycle) * 1e-9
        near = ends[np.abs(ends - rise) < 20e-9]
        if near.size != 1:
            raise MeasureError(f"{path}: {near.size} phi2 ends near the clock rise at {rise:.4e} s")
        values.append([np.interp(near[0] - GUARD_S, time, x) for x in (x1, x2, y)])
    return np.array(values).T


def rises(time, value, level):
    return falls(time, -value, -level)


def phase1_ends(path, cycles):
    """x1 and x2 at the end of phi1 of every integration cycle, a few ns before phi2 rises."""
    time, x1, x2, _, phase = read_wrdata(path, columns=5)
    if phase.max() < 1.0:
        raise MeasureError(f"{path}: phi2 never rises")
    starts = rises(time, phase, 0.5 * phase.max())
    values = []
    for cycle in range(RESET_CYCLES, RESET_CYCLES + cycles):
        rise = cycle_start_ns(cycle) * 1e-9
        near = starts[(starts > rise) & (starts < rise + PERIOD_NS * 1e-9)]
        if near.size != 1:
            raise MeasureError(f"{path}: {near.size} phi2 starts in the cycle from {rise:.4e} s")
        values.append([np.interp(near[0] - PHASE1_GUARD_S, time, x) for x in (x1, x2)])
    return np.array(values).T


def dac_levels(masks):
    return np.array([(2 * bin(mask).count("1") - 7) / 7 for mask in masks])


def checked_leak(name, value):
    """A fitted leak, refused above 1 (beyond rounding), where an integrator would grow without input."""
    if not np.isfinite(value) or value > 1.0 + LEAK_ROUNDING:
        raise MeasureError(f"the fitted {name} is {value:.6g}, above 1")
    return float(value)


def fit_first_integrator(runs):
    """b1, input gain, offset and leak from the x1 steps of several runs.

    Each run is (vin, masks, x1) with x1 holding the value before the first
    integration cycle and after each one. The steps are fitted to
    step = b (g vin + offset - d) + (leak - 1) x1, with the sign of x1 free.
    """
    rows = []
    steps = []
    for vin, masks, x1 in runs:
        x1 = np.asarray(x1, dtype=float)
        if x1.size != len(masks) + 1:
            raise MeasureError("x1 needs one value more than the selects")
        d = dac_levels(masks)

        # skip the first cycle, which carries the release of the reset
        for n in range(1, len(masks)):
            rows.append([vin, -d[n], 1.0, x1[n]])
            steps.append(x1[n + 1] - x1[n])
    rows = np.array(rows)
    steps = np.array(steps)
    if np.linalg.matrix_rank(rows) < 4:
        raise MeasureError("the runs do not separate input, reference, offset and leak")
    (input_term, reference_term, constant, leak_term), residual, _, _ = np.linalg.lstsq(rows, steps, rcond=None)
    polarity = np.sign(reference_term)
    b = abs(reference_term)
    error = steps - rows @ np.array([input_term, reference_term, constant, leak_term])
    return {
        "polarity": polarity,
        "b1": b,
        "input_gain": input_term / reference_term,
        "offset_v": constant / reference_term,
        "leak1": checked_leak("leak1", 1 + leak_term),
        "fit_rms_v": float(np.sqrt(np.mean(error ** 2))) / b,
    }


def fit_second_integrator(runs):
    """b2, leak and offset of the second integrator from its steps.

    Each run is (x1, x2): x1 as the second integrator samples it, at the end
    of phi1 of each integration cycle, and x2 before the first integration
    cycle and after each one, so
    step2[n] = b2 x1[n] + (leak2 - 1) x2[n] + cubic2 x2[n]^3 + offset2.
    x1 at the end of phi2 would not do, because the first integrator is
    still settling then (by about 0.07 % of its step at ss_hot), and that
    error, which follows the DAC level, was taken for a leak above 1. The
    cubic term takes up the integrator's nonlinearity where the 0 V run swings
    x2 to 0.6 V. Left out, it pushed the linear leak above 1 at ff_cold. The
    model leaves it out, as x2 stays within 0.2 V in the runs that follow the loop.
    """
    rows = []
    steps = []
    for x1, x2 in runs:
        x1 = np.asarray(x1, dtype=float)
        x2 = np.asarray(x2, dtype=float)
        if x2.size != x1.size + 1:
            raise MeasureError("x2 needs one value more than the sampled x1")

        # skip the first cycle, which carries the release of the reset
        for n in range(1, x1.size):
            rows.append([x1[n], x2[n], 1.0, x2[n] ** 3])
            steps.append(x2[n + 1] - x2[n])
    rows = np.array(rows)
    steps = np.array(steps)
    if np.linalg.matrix_rank(rows) < 4:
        raise MeasureError("the runs do not separate the second integrator's terms")
    terms, _, _, _ = np.linalg.lstsq(rows, steps, rcond=None)
    gain, leak_term, constant, cubic = terms
    error = steps - rows @ terms
    return {"b2": gain, "leak2": checked_leak("leak2", 1 + leak_term), "offset2_v": constant,
            "cubic2_per_v2": cubic, "fit2_rms_v": float(np.sqrt(np.mean(error ** 2)))}


def run_decks(decks, env, jobs=2):
    """Run decks, a few at a time, each under the first setting that runs it through.

    decks holds (folder, make) pairs, make(setting) giving a deck's text. A
    run that stops is run again under the next setting, none looser than the
    first, because of the PSP model's NaN (design notes, "Transients that
    stop").
    Returns the number of runs made again; raises when one fails under every
    setting or fails otherwise.
    """
    retried = 0
    pending = [(folder, make, 0) for folder, make in decks]
    while pending:
        batch, pending = pending[:jobs], pending[jobs:]
        started = []
        for folder, make, attempt in batch:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.sp").write_text(make(SETTINGS[attempt]))
            log = open(folder / "run.log", "w")
            started.append((folder, make, attempt, log, subprocess.Popen(
                ["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)))
        for folder, make, attempt, log, process in started:
            process.wait()
            log.close()
            text = (folder / "run.log").read_text()
            stopped = "Timestep too small" in text
            if process.returncode == 0 and not stopped and "simulation(s) aborted" not in text:
                continue
            if not stopped or attempt + 1 == len(SETTINGS):
                raise MeasureError(f"ngspice failed in {folder}, see its run.log")
            kept = folder / f"run.stopped{attempt}.log"
            (folder / "run.log").rename(kept)
            print(f"model: {folder.name} did not run through under {SETTINGS[attempt][0]}, max step "
                  f"{SETTINGS[attempt][1]} ns; its log is kept as {kept.name}, and it runs again", file=sys.stderr)
            retried += 1
            pending.append((folder, make, attempt + 1))
    return retried


def fit_adder(runs):
    """Adder scale and weights from its sums: y = k (u + a1 x1 + a2 x2) + constant."""
    rows = []
    sums = []
    for vin, x1, x2, y in runs:
        for n in range(1, len(x1)):
            rows.append([vin, x1[n], x2[n], 1.0])
            sums.append(y[n])
    rows = np.array(rows)
    sums = np.array(sums)
    if np.linalg.matrix_rank(rows) < 4:
        raise MeasureError("the runs do not separate the adder's inputs")
    (scale, x1_term, x2_term, constant), _, _, _ = np.linalg.lstsq(rows, sums, rcond=None)
    if scale <= 0:
        raise MeasureError(f"the adder passes the input with a gain of {scale:.4g}")
    error = sums - rows @ np.array([scale, x1_term, x2_term, constant])
    return {"adder_scale_v": scale, "adder_x1": x1_term / scale, "adder_x2": x2_term / scale,
            "adder_offset_v": constant, "adder_fit_rms_v": float(np.sqrt(np.mean(error ** 2)))}


def read_taps(path):
    """Differential ladder taps, averaged over the record."""
    data = read_wrdata(path, columns=8)
    return data[1:].mean(axis=1)


def unit_size_um2(netlist_text):
    """Area of the drawn DAC units: the cap_cmim devices on a bottom-plate net of int1."""
    areas = []
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[3].lower() != "cap_cmim" or not fields[0].lower().startswith("x"):
            continue
        if not any(re.fullmatch(r"(\S*[._])?bot[pn][0-6]", node) for node in fields[1:3]):
            continue
        size = dict(re.findall(r"(\w+)=([\d.]+)u", line))
        if "w" not in size or "l" not in size:
            raise MeasureError(f"a unit without w and l: {line.strip()}")
        areas.append(float(size["w"]) * float(size["l"]))
    if len(areas) != 2 * model.UNITS:
        raise MeasureError(f"{len(areas)} DAC units in the netlist, expected {2 * model.UNITS}")
    return float(np.median(areas))


def cmim_sigma(models_dir):
    """Relative sigma of a 1 um2 cap_cmim from the kit's mismatch library."""
    path = Path(models_dir) / "capacitors_mod_mismatch.lib"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    match = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([\d.eE+-]+)\s*,\s*\(mm_ok != 1 \? 0 : 1\)\)'",
                      path.read_text())
    if match is None:
        raise MeasureError(f"{path}: no cap_carea_mm line of the expected form")
    return float(match.group(1))


FIT_FIELDS = ("polarity", "b1", "input_gain", "offset_v", "leak1", "fit_rms_v", "b2", "leak2", "offset2_v",
              "cubic2_per_v2", "fit2_rms_v", "adder_scale_v", "adder_x1", "adder_x2", "adder_offset_v", "adder_fit_rms_v",
              "thresholds", "retried_runs")


def run_key(header, netlist, decks):
    """A digest of what the loop filter runs simulate, wherever a bench keeps its header and netlist.

    Comment lines are left out, because signoff names the bench in the
    netlist's first line. The simulator's own file is part of the digest.
    """
    digest = hashlib.sha256()
    for path in (header, netlist):
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("*")]
        digest.update("\n".join(lines).encode() + b"\0")
    for text in decks:
        digest.update(text.replace(str(header), "HEADER").replace(str(netlist), "NETLIST").encode() + b"\0")
    for name in ("int2", "quantizer"):
        digest.update((ROOT / "analog" / f"{name}.spice").read_bytes() + b"\0")
    simulator = shutil.which("ngspice")
    if simulator is None:
        raise MeasureError("ngspice is not on the PATH")
    status = Path(simulator).stat()
    digest.update(f"{simulator} {status.st_size} {status.st_mtime_ns}".encode())
    return digest.hexdigest()[:24]


def read_shared_fit(path):
    """A fit written by an earlier run of the same decks."""
    try:
        fit = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    missing = [name for name in FIT_FIELDS if name not in fit]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    fit["thresholds"] = tuple(fit["thresholds"])
    return fit


def loop_filter(header, netlist, run_dir, env, jobs=3, shared=SHARED_RUNS):
    """Fit both integrators and the adder from open-loop runs, two under the ideal loop's selects.

    The runs are made once for a given header and netlist, in a folder under
    shared; a bench that finds them made, or being made, takes that fit.
    """
    run_dir.mkdir(parents=True, exist_ok=True)
    breakpoints = phases.breakpoint_times(phases.phase_edges(header, netlist, run_dir, env))
    inputs = []
    for vin in STEP_INPUTS:
        _, counts = model.convert_dc(model.Parameters(), vin, STEP_CYCLES)
        inputs.append((vin, model.dwa_masks(SWEEP_COUNTS if vin == 0.0 else counts)))
    makes = [functools.partial(step_deck, header, netlist, vin, masks, breakpoints=breakpoints)
             for vin, masks in inputs]
    key = run_key(header, netlist, [make() for make in makes])
    folder = Path(shared) / key
    folder.mkdir(parents=True, exist_ok=True)
    (run_dir / "loop_filter.txt").write_text(f"loop filter runs in {folder}\n")

    # one bench runs the decks while the other waits for its fit
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (folder / "fit.json").is_file():
            print(f"model: loop filter fit taken from the runs in {folder}", file=sys.stderr)
            return read_shared_fit(folder / "fit.json")
        fit = run_loop_filter(inputs, makes, folder, env, jobs)
        (folder / "fit.json").write_text(json.dumps(fit, indent=1) + "\n")
    return fit


def run_loop_filter(inputs, makes, folder, env, jobs):
    runs = []
    decks = []
    for index, ((vin, masks), make) in enumerate(zip(inputs, makes)):
        decks.append((folder / f"loop_{index}", make))
        runs.append((vin, masks, folder / f"loop_{index}"))
    print(f"model: loop filter, {len(decks)} runs of {STEP_CYCLES} cycles in {folder}", file=sys.stderr)
    retried = run_decks(decks, env, jobs)

    states = [phase2_ends(run / "steps.txt", STEP_CYCLES) for _, _, run in runs]
    settled = [phase1_ends(run / "steps.txt", STEP_CYCLES) for _, _, run in runs]
    fit = fit_first_integrator([(vin, masks, x1) for (vin, masks, _), (x1, _, _) in zip(runs, states)])
    sign = fit["polarity"]
    fit.update(fit_second_integrator([(sign * sampled, sign * x2)
                                      for (sampled, _), (_, x2, _) in zip(settled, states)]))
    fit.update(fit_adder([(vin, sign * x1, sign * x2, y) for (vin, _, _), (x1, x2, y) in zip(runs, states)]))
    taps = np.mean([read_taps(run / "taps.txt") for _, _, run in runs], axis=0)
    fit["thresholds"] = tuple(float(value) for value in (taps - fit["adder_offset_v"]) / fit["adder_scale_v"])
    fit["retried_runs"] = retried
    return {name: (float(value) if isinstance(value, (float, np.floating)) else value) for name, value in fit.items()}


def parameters(fit, noise=None, unit_sigma=0.0, seed=model.MISMATCH_SEED):
    """Model parameters from the fits, with noise and unit mismatch when given."""
    noise = noise or {}
    return model.Parameters(
        b1=fit["b1"], b2=fit["b2"], input_gain=fit["input_gain"], offset_v=fit["offset_v"],
        leak1=fit["leak1"], leak2=fit["leak2"], offset2_v=fit["offset2_v"], adder_x1=fit["adder_x1"],
        adder_x2=fit["adder_x2"], thresholds=fit["thresholds"],
        units=model.unit_mismatch(unit_sigma, seed) if unit_sigma else (1.0,) * 7,
        quantizer_step_v=fit["adder_scale_v"] * 2 / model.UNITS,
        **{name: noise[name] for name in model.NOISE_FIELDS if name in noise})


def model_codes(fit, inputs, cycles):
    """The model's codes of DC inputs, without noise or mismatch, as a transistor run at a corner has none."""
    params = parameters(fit)
    return [model.convert_dc(params, vin, cycles)[0] for vin in inputs]


def model_error_pct(model_codes_, transistor_codes, cycles):
    """Largest difference between the model's and the transistors' codes, in % of full scale."""
    if len(model_codes_) != len(transistor_codes) or not transistor_codes:
        raise MeasureError("the model and the transistors give different numbers of codes")
    worst = max(abs(a - b) for a, b in zip(model_codes_, transistor_codes))
    return 100 * worst / model.full_scale_code(cycles)


def read_parameters(path):
    """The model's Parameters at one corner, and the unit sigma, from a parameters.json."""
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if not isinstance(record, dict) or "unit_sigma" not in record:
        raise MeasureError(f"{path}: no unit_sigma")
    unit_sigma = record.pop("unit_sigma")
    names = {field.name for field in dataclasses.fields(model.Parameters)}
    if set(record) != names:
        odd = sorted(set(record) ^ names)
        raise MeasureError(f"{path}: fields {', '.join(odd)} differ from the model's Parameters")
    for name in ("thresholds", "units"):
        if not isinstance(record[name], list) or len(record[name]) != model.UNITS:
            raise MeasureError(f"{path}: {name} needs {model.UNITS} values")
    spectrum_fields = ("int1_spectrum_hz", "int1_spectrum_v2_hz")
    for name in spectrum_fields:
        if not isinstance(record[name], list):
            raise MeasureError(f"{path}: {name} is not a list")
    if len(record[spectrum_fields[0]]) != len(record[spectrum_fields[1]]):
        raise MeasureError(f"{path}: {spectrum_fields[0]} has {len(record[spectrum_fields[0]])} values, "
                           f"{spectrum_fields[1]} {len(record[spectrum_fields[1]])}")
    lists = ("thresholds", "units") + spectrum_fields
    for name in lists:
        if not all(isinstance(value, (int, float)) for value in record[name]):
            raise MeasureError(f"{path}: {name} holds a value that is not a number")
        record[name] = tuple(float(value) for value in record[name])
    for name, value in record.items():
        if name not in lists and not isinstance(value, (int, float)):
            raise MeasureError(f"{path}: {name} is not a number")
    return model.Parameters(**record), float(unit_sigma)
