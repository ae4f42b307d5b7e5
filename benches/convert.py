#!/usr/bin/env python3
"""Whole-converter transient: conversions of DC inputs with the logic in d_cosim."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nowel_tally import measure, rails  # noqa: E402
from nowel_tally.phases import (BREAK_SPACING_NS, EDGE_LEADS_NS, PHASE_EDGES, RAMP_WINDOW_NS,  # noqa: E402,F401
                                 REGENERATION_NS, breakpoint_times, phase_edges, read_edges, stdcell_netlist)
from nowel_tally import phases  # noqa: E402
from nowel_tally.events import bus_value, read_eprint  # noqa: E402

from nowel_tally import fit as model_fit  # noqa: E402

PERIOD_NS = 1e3 / 6.144
# CLK starts 0.4 us after the supplies have ramped, as the power-up sequence
# asks. Clocked during the ramp at ff_cold, the comparators' kickback pushed
# the adder plates 0.5 V below ground while the first integrator's outputs
# were still at 0 V, and the transient stopped with a timestep too small.
FIRST_EDGE_NS = 500.0
RAMP_NS = 100.0
RESET_RELEASE_EDGE = 3
FIRST_CONVERSION_EDGE = RESET_RELEASE_EDGE + 5
RESET_CYCLES = 2
LOGIC_DELAY_NS = 0.1
# The bridges are ideal sources, so each logic output reaches its buffer
# through the output resistance of a small gate.
DRIVER_OHMS = 1000
CYCLES = {"fast": 64, "precise": 256}
LEAF_CELLS = ["bias", "phase_gen", "level_up", "level_down", "ota", "cmfb", "int1_switches", "int1_caps", "int1",
              "ota2", "cmfb2", "int2_switches", "int2_caps", "adder", "ladder", "comparator"]
PARENTS = ["int2", "quantizer", "modulator"]
COSIM = ROOT / "build" / "cosim" / "nowel_tally_cosim.so"
DATA_BITS = [f"q{bit}" for bit in range(24, -1, -1)]
SELECT_NAMES = [f"h{unit}" for unit in range(7)]
B1 = 0.5
HOLD_CORNERS = {
    "ss_high_vdda": {"name": "ss_high_vdda", "process": "ss", "vdd": 3.6, "temp": 85,
                     "res": "wcs", "cap": "wcs", "hbt": "wcs", "params": {"vddd": 1.08}},
}


def edge_ns(edge):
    return FIRST_EDGE_NS + edge * PERIOD_NS


def conversion_edges(index, cycles):
    """CLK rise that starts conversion index (its first reset cycle)."""
    return FIRST_CONVERSION_EDGE + index * (cycles + RESET_CYCLES)


def input_source(inputs, cycles, vcm, sign):
    """PWL of one input leg: each level from the first reset cycle of its conversion."""
    points = [(0.0, 0.0), (RAMP_NS, vcm + sign * inputs[0] / 2)]
    for index, level in enumerate(inputs[1:], 1):
        at = edge_ns(conversion_edges(index, cycles)) + 1.0
        points.append((at, points[-1][1]))
        points.append((at + 5.0, vcm + sign * level / 2))
    return " ".join(f"{t:.3f}n {v:.6f}" for t, v in points)


SPICE_OPTIONS = "method=trap reltol=1e-3 xtrtol=3 klu"
MAX_STEP_NS = 2.0
# A transient that stops is run again under settings that are no looser: Gear
# with half the largest step, then XSPICE's own trtol of 1. The stops come
# from a NaN that the PSP model returns on one Newton iterate, after which
# every shorter step starts from the NaN (see doc/design_notes.rst).
RETRY_SETTINGS = [("method=gear reltol=1e-3 xtrtol=3 klu", 1.0), ("method=trap reltol=1e-3 klu", 1.0)]
# An input past full scale, then one in range, in one transient
OVERRANGE_INPUTS = (1.3, 0.0)


def select_latches(netlist_text):
    """The seven latched-select nodes of int1, as schematic or extracted netlist names them.

    An extracted int1 is flat, so its inner net xswitches/hold0 is called
    xswitches_hold0.
    """
    if re.search(r"^\.subckt int1 ", netlist_text, re.M | re.I) is None:
        raise measure.MeasureError("the netlist holds no int1")
    if re.search(r"\bxswitches_hold0\b", netlist_text):
        return [f"xmod.xint1.xswitches_hold{unit}" for unit in range(7)]
    if re.search(r"^\.subckt int1_switches ", netlist_text, re.M | re.I):
        return [f"xmod.xint1.xswitches.hold{unit}" for unit in range(7)]
    raise measure.MeasureError("int1's latched selects are in neither the schematic nor an extraction")


def deck_text(header, netlist, inputs, cycles, stop_ns, mode, hold_code=None, options=SPICE_OPTIONS,
              max_step_ns=MAX_STEP_NS, breakpoints=None, nodes=None):
    stdcell = stdcell_netlist()
    parents = "\n".join(f".include {ROOT / 'analog' / (name + '.spice')}" for name in PARENTS)
    rst_rise = edge_ns(RESET_RELEASE_EDGE) + PERIOD_NS / 2
    sel_lv = " ".join(f"sel_lv{unit}" for unit in range(7))
    sel_d = " ".join(f"sel_d{unit}" for unit in range(6, -1, -1))
    sel_a = " ".join(f"sel_a{unit}" for unit in range(6, -1, -1))
    therm = " ".join(f"therm{unit}" for unit in range(6, -1, -1))
    therm_d = " ".join(f"therm_d{unit}" for unit in range(6, -1, -1))
    forced = ""
    if hold_code is not None:
        # drive the logic with a constant code in place of the comparators
        forced = "\n* constant code for the logic\n" + "\n".join(
            f"vforce{unit} therm_f{unit} 0 " + ("{vddd}" if unit < hold_code else "0") for unit in range(7))
        therm = therm.replace("therm", "therm_f")
    integrator = "save v(xmod.x1p) v(xmod.x1n)\n" if hold_code is not None else ""
    hold_write = "wrdata x1.txt v(xmod.x1p)-v(xmod.x1n)\n" if hold_code is not None else ""
    data = " ".join(DATA_BITS)
    holds = " ".join(select_latches(Path(netlist).read_text()))
    select_d = " ".join(SELECT_NAMES)
    buffers = "\n".join(f"xbuf{unit} sel_lv{unit} sel_a{unit} vddd 0 sg13g2_buf_1" for unit in range(7))
    drive = " ".join(f"sel_drive{unit}" for unit in range(6, -1, -1))
    drivers = "\n".join(f"rdrive{unit} sel_drive{unit} sel_a{unit} {DRIVER_OHMS}" for unit in range(7))
    breaks = ""
    if breakpoints:
        breaks = ("\n* breakpoints at the phase edges and through the latch regeneration\n"
                  + phases.breakpoint_source(breakpoints, FIRST_EDGE_NS))
    saved = ""
    written = ""
    saved_listing = ""
    if nodes is not None:
        # every node, for the excursion beyond the rails
        saved = " " + " ".join(f"v({node})" for node in nodes)
        written = "set filetype=binary\nwrite nodes.raw" + saved + "\n"
        saved_listing = "listing e > devices.txt\n"
    return f"""convert
.include {header}
.include {netlist}
{parents}
.include {stdcell}

* supplies and references, ramped from zero
vvdda vdda 0 pwl(0 0 {RAMP_NS}n {{vdd}})
vvddd vddd 0 pwl(0 0 {RAMP_NS}n {{vddd}})
vvrefp vrefp_src 0 pwl(0 0 {RAMP_NS}n 2.0)
vvrefn vrefn_src 0 pwl(0 0 {RAMP_NS}n 1.0)
vvcm vcm_src 0 pwl(0 0 {RAMP_NS}n 1.5)
rrefp vrefp_src vrefp {model_fit.REFERENCE_OHMS}
rrefn vrefn_src vrefn {model_fit.REFERENCE_OHMS}
rvcm vcm_src vcm {model_fit.REFERENCE_OHMS}

* input through its source resistance
vinp vinp_src 0 pwl({input_source(inputs, cycles, 1.5, +1)})
vinn vinn_src 0 pwl({input_source(inputs, cycles, 1.5, -1)})
rinp vinp_src vinp {model_fit.INPUT_OHMS}
rinn vinn_src vinn {model_fit.INPUT_OHMS}

* clock from a 50-ohm source
vclk clk_src 0 pulse(0 {{vddd}} {FIRST_EDGE_NS}n 0.2n 0.2n {PERIOD_NS / 2 - 0.2:.4f}n {PERIOD_NS:.4f}n)
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 {rst_rise:.3f}n 0 {rst_rise + 0.2:.3f}n {{vddd}})
vstart start 0 {{vddd}}
vmode mode 0 {"{vddd}" if mode == "precise" else "0"}
{breaks}

* the converter
xmod vinp vinn vrefp vrefn vcm clk {sel_lv.replace("sel_lv", "sel_in")} rst_in
+ cmrst_in therm0 therm1 therm2 therm3 therm4 therm5 therm6 sample vdda vddd 0 modulator
{buffers.replace("sel_lv", "sel_in").replace("sel_a", "sel_a")}
xbufrst rst_in rst_a vddd 0 sg13g2_buf_1
xbufcmrst cmrst_in cmrst_a vddd 0 sg13g2_buf_1

* logic
.model logic d_cosim simulation="{COSIM}" delay={LOGIC_DELAY_NS}n
.model to_digital adc_bridge in_low={{0.4*vddd}} in_high={{0.6*vddd}} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={{vddd}} t_rise=200p t_fall=200p
{forced}
abridge_in [sample clk rst_n start mode {therm}] [sample_d clk_d rst_d start_d mode_d {therm_d}] to_digital
alogic [sample_d clk_d rst_d start_d mode_d {therm_d}] [cm_rst busy valid data_mode {data} int_rst {sel_d}] logic
abridge_out [{sel_d} int_rst cm_rst] [{drive} rst_drive cmrst_drive] to_analog
{drivers}
rdriverst rst_drive rst_a {DRIVER_OHMS}
rdrivecmrst cmrst_drive cmrst_a {DRIVER_OHMS}

* select edges in phi2
.model to_digital_hv adc_bridge in_low={{0.4*vdd}} in_high={{0.6*vdd}} rise_delay=100p fall_delay=100p
abridge_sel [{holds} xmod.p2 xmod.p2d] [{select_d} phase2 phase2d] to_digital_hv

.control
set num_threads=1
option {options}
save i(vvdda) i(vvddd) i(vvrefp) i(vvrefn) i(vvcm){saved}
{saved_listing}{integrator}tran 2n {stop_ns:.3f}n 0 {max_step_ns}n uic
{hold_write}{written}eprint valid busy int_rst {data} > data.txt
eprint {select_d} phase2 phase2d > select.txt
eprint sample_d {therm_d} > therm.txt
let power_from = {edge_ns(conversion_edges(0, cycles))}n
meas tran idda avg i(vvdda) from=power_from to={stop_ns:.3f}n
meas tran iddd avg i(vvddd) from=power_from to={stop_ns:.3f}n
meas tran irefp avg i(vvrefp) from=power_from to={stop_ns:.3f}n
meas tran irefn avg i(vvrefn) from=power_from to={stop_ns:.3f}n
meas tran ivcm avg i(vvcm) from=power_from to={stop_ns:.3f}n
echo "supply_currents = $&idda $&iddd $&irefp $&irefn $&ivcm" > currents.txt
.endc
.end
"""


def leaf_netlist(run_dir):
    """Hand runs: the leaf cells as signoff would give them."""
    text = "".join((ROOT / "analog" / f"{name}.spice").read_text() + "\n" for name in LEAF_CELLS)
    path = run_dir / "cells.spice"
    path.write_text(text)
    return path


def results(run_dir, inputs, cycles):
    rows = read_eprint(run_dir / "data.txt", ["valid", "busy", "int_rst"] + DATA_BITS)

    # the first integration cycle must start where the schedule puts it
    integration_start = (edge_ns(conversion_edges(0, cycles) + RESET_CYCLES) + LOGIC_DELAY_NS) * 1e-9
    falls = [t for (t, s), (_, before) in zip(rows[1:], rows) if s["int_rst"] == 0 and before["int_rst"] == 1]
    if not falls or abs(falls[0] - integration_start) > 1e-9:
        raise measure.MeasureError(f"integration starts at {falls[:1]}, expected {integration_start:.4e} s")

    codes = []
    for (t, states), (_, before) in zip(rows[1:], rows):
        if states["valid"] == 1 and before["valid"] == 0:
            codes.append(bus_value(states, DATA_BITS))
    if len(codes) < len(inputs):
        raise measure.MeasureError(f"{len(codes)} results for {len(inputs)} inputs")
    return codes[:len(inputs)]


def select_edges(run_dir, start_s=FIRST_EDGE_NS * 1e-9):
    """Edges of the latched selects while phi2 or phi2d is high, from the first CLK rise.

    A bridge reads a node between its thresholds as unknown, so each node
    keeps its last known level until it settles on the other. Before CLK
    starts there are no phases: during the supply ramp the bridges compare
    the rising nodes with thresholds of the final VDDA, and an idle phase
    generator's p2d can read high there.
    """
    names = SELECT_NAMES + ["phase2", "phase2d"]
    rows = read_eprint(run_dir / "select.txt", names)
    known = {name: None for name in names}
    edges = 0
    for time, states in rows:
        in_phase2 = time >= start_s and (known["phase2"] == 1 or known["phase2d"] == 1)
        for name in SELECT_NAMES:
            level = states[name]
            if level is not None and known[name] is not None and level != known[name] and in_phase2:
                edges += 1
        for name in names:
            if states[name] is not None:
                known[name] = states[name]
    return edges


def known_levels(rows, names):
    """Rows with each node at its last known level; None until a node is first known."""
    known = {name: None for name in names}
    for time, states in rows:
        for name in names:
            if states[name] is not None:
                known[name] = states[name]
        yield time, dict(known)


def code_disagreements(run_dir):
    """Integration cycles whose latched selects hold another number of units than the counted code.

    The counted code of a cycle is the comparator sample that the logic takes at
    the rise of sample, and the applied code is the number of latched selects
    that are high when phi2 starts. Only phi2 phases outside int_rst count.
    """
    therm_names = ["sample"] + [f"therm{unit}" for unit in range(6, -1, -1)]
    samples = []
    previous = None
    for time, states in known_levels(read_eprint(run_dir / "therm.txt", therm_names), therm_names):
        if states["sample"] == 1 and previous == 0:
            bits = [states[name] for name in therm_names[1:]]
            if None in bits:
                raise measure.MeasureError(f"therm.txt: a comparator output is unknown at the sample at {time:.4e} s")
            samples.append((time, sum(bits)))
        previous = states["sample"]
    resets = [(time, states["int_rst"]) for time, states in
              known_levels(read_eprint(run_dir / "data.txt", ["valid", "busy", "int_rst"] + DATA_BITS), ["int_rst"])]

    names = SELECT_NAMES + ["phase2", "phase2d"]
    checked = 0
    differing = 0
    previous = None
    for time, states in known_levels(read_eprint(run_dir / "select.txt", names), names):
        rising = states["phase2"] == 1 and previous == 0
        previous = states["phase2"]
        if not rising:
            continue
        in_reset = [level for at, level in resets if at <= time]
        if not in_reset or in_reset[-1] != 0:
            continue
        counted = [code for at, code in samples if at <= time]
        if not counted:
            raise measure.MeasureError(f"no comparator sample before the phi2 at {time:.4e} s")
        applied = [states[name] for name in SELECT_NAMES]
        if None in applied:
            raise measure.MeasureError(f"a latched select is unknown at the phi2 at {time:.4e} s")
        checked += 1
        differing += sum(applied) != counted[-1]
    if checked == 0:
        raise measure.MeasureError("select.txt: no phi2 inside a conversion")
    return differing, checked


def hold_error_mv(run_dir, cycles, code):
    """Input-referred integrator error per cycle with a constant code.

    The input equals the code's DAC level, so the ideal charge per cycle is
    zero and x1 should stay where I0 left it.
    """
    time_s, x1 = measure.read_wrdata(run_dir / "x1.txt", columns=2)
    first = conversion_edges(0, cycles) + RESET_CYCLES + 1
    ends = [(edge_ns(edge) - 2.0) * 1e-9 for edge in range(first, first + cycles - 1)]
    if ends[-1] > time_s[-1]:
        raise measure.MeasureError("x1.txt ends before the conversion")
    samples = np.interp(ends, time_s, x1)
    per_cycle = (samples[-1] - samples[0]) / (len(samples) - 1)
    return 1e3 * per_cycle / B1


def recovery_pct(code, reference_code, cycles):
    """Distance between two codes of the same input, in % of full scale."""
    distance = measure.code_to_voltage(code, cycles) - measure.code_to_voltage(reference_code, cycles)
    return 100.0 * abs(distance) / measure.FULL_SCALE_V


def node_list(header, netlist, run_dir, env):
    """Every node of the converter deck, without the devices' inner nodes, from a run of a few steps."""
    folder = run_dir / "nodes"
    folder.mkdir(parents=True, exist_ok=True)
    text = deck_text(header, netlist, [0.0], CYCLES["fast"], 1.0, "fast")
    control = "\n".join([".control", "set num_threads=1", "save all", "tran 0.01n 0.1n uic",
                         "write names.raw", ".endc"])
    text = re.sub(r"^\.control$.*^\.endc$", lambda _: control, text, flags=re.M | re.S)
    (folder / "nodes.sp").write_text(text)
    with open(folder / "nodes.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", "nodes.sp"], cwd=folder, env=env, stdout=log,
                                 stderr=subprocess.STDOUT)
    if process.returncode != 0:
        raise measure.MeasureError(f"the node listing run failed, see {folder / 'nodes.log'}")
    return rails.node_names(folder / "names.raw")


def rail_figures(folder):
    """Largest excursion of a node beyond the rails and largest voltage across an hv device, after the supply ramp.

    The ramp is left out because every node lags a rail that moves.
    """
    raw = folder / "nodes.raw"
    vectors, kinds = rails.read_raw(raw)
    vectors = rails.after(vectors, RAMP_NS * 1e-9)
    volts, node = rails.excursion(rails.vector(vectors, "vdda"), rails.node_voltages(vectors, kinds))
    device_volts, device = rails.device_voltage(rails.read_devices(folder / "devices.txt"), vectors)
    print(f"convert: {folder.name}: {volts:.3f} V beyond the rails on {node or 'no node'}, "
          f"{device_volts:.3f} V across {device}", file=sys.stderr)
    raw.unlink()
    return volts, device_volts


def power_mw(run_dir, vdd, vddd):
    """Power drawn from each supply and from the references and VCM, in mW."""
    line = (run_dir / "currents.txt").read_text().split("=", 1)
    values = [float(field) for field in line[1].split()]
    if len(values) != 5:
        raise measure.MeasureError("currents.txt: expected five currents")
    idda, iddd, irefp, irefn, ivcm = values
    return {"vdda": -1e3 * idda * vdd, "vddd": -1e3 * iddd * vddd,
            "ref": -1e3 * (irefp * 2.0 + irefn * 1.0 + ivcm * 1.5)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--inputs", default="-0.8,0,0.8", help="differential inputs in V")
    parser.add_argument("--mode", choices=CYCLES, default="fast")
    parser.add_argument("--figures", choices=["convert", "offset", "code"], default="convert")
    parser.add_argument("--options", default=SPICE_OPTIONS, help="ngspice options")
    parser.add_argument("--max-step", type=float, default=MAX_STEP_NS, help="largest time step in ns")
    parser.add_argument("--one-transient", action="store_true", help="convert every input in one transient")
    parser.add_argument("--hold", type=int, metavar="CODE", help="drive the logic with a constant code")
    parser.add_argument("--corner", default="tt", help="hand runs only; signoff sets its own")
    parser.add_argument("--dir", type=Path, help="hand runs only: run folder")
    parser.add_argument("--seed", type=int, help="hand runs only: mismatch sample with this seed")
    parser.add_argument("--rails", action="store_true", help="save every node and print the excursion beyond the rails")
    parser.add_argument("--no-breakpoints", action="store_true",
                        help="leave out the breakpoints at the phase edges, as the bench was before them")
    args = parser.parse_args()

    inputs = [float(v) for v in args.inputs.split(",")]
    cycles = CYCLES[args.mode]
    if not COSIM.is_file():
        sys.exit(f"convert: {COSIM} is missing, run make cosim")

    # take the corner from signoff, or make one for a hand run
    if "SIGNOFF_HEADER" in os.environ:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        env = dict(os.environ)
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
    else:
        sys.path.insert(0, str(ROOT / "scripts"))
        import ngrun
        run_dir = (args.dir or ROOT / "build" / "convert" / f"{args.corner}_{args.mode}").resolve()
        run_dir.mkdir(parents=True, exist_ok=True)
        text, corner = ngrun.header(args.corner, HOLD_CORNERS.get(args.corner), args.seed)
        header = run_dir / "header.spice"
        header.write_text(text)
        netlist = leaf_netlist(run_dir)
        env = ngrun.environment(run_dir, args.corner, corner)
        vdd = float(corner["vdd"])
        vddd = float(corner["params"]["vddd"])

    # one transient for each input, run side by side
    if args.hold is not None:
        groups = [[(2 * args.hold - 7) / 7]]
    elif args.one_transient:
        groups = [inputs]
    else:
        groups = [[vin] for vin in inputs]
    # and beside them an input past full scale followed by one in range
    overrange = args.hold is None and args.figures == "convert"
    if overrange and 0.0 not in inputs:
        sys.exit("convert: the overrange recovery is judged against an input of 0 V, which is not among the inputs")
    names = [f"input{index}" for index in range(len(groups))]
    if overrange:
        groups.append(list(OVERRANGE_INPUTS))
        names.append("overrange")
    runs = []
    for name, group in zip(names, groups):
        folder = run_dir if len(groups) == 1 else run_dir / name
        folder.mkdir(parents=True, exist_ok=True)
        if args.hold is not None:
            stop_ns = edge_ns(conversion_edges(1, cycles) - 1)
        else:
            stop_ns = edge_ns(conversion_edges(len(group), cycles) + 1) + PERIOD_NS / 2
        print(f"convert: {len(group)} {args.mode} conversion(s) of {group} V, {stop_ns / 1e3:.1f} us, in {folder}",
              file=sys.stderr)
        runs.append((folder, group, stop_ns))
    railed = {folder for folder, _, _ in runs if args.rails or folder.name == "overrange"}

    # place breakpoints at this corner's own phase edges, and list the nodes to watch
    try:
        breakpoints = None if args.no_breakpoints else breakpoint_times(phase_edges(header, netlist, run_dir, env))
        nodes = node_list(header, netlist, run_dir, env) if railed else None
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"convert: {error}")
    if breakpoints:
        print(f"convert: {len(breakpoints)} breakpoints a clock period", file=sys.stderr)

    # fit the model's loop filter at this corner beside the transients
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    loop_fit = None
    if args.hold is None and args.figures == "convert":
        loop_fit = pool.submit(model_fit.loop_filter, header, netlist, run_dir / "model", env)

    wall = time.time()
    pending = list(runs)
    failed = []
    retried = 0
    for attempt, (options, max_step) in enumerate([(args.options, args.max_step)] + RETRY_SETTINGS):
        started = []
        for folder, group, stop_ns in pending:
            deck = folder / "convert.sp"
            deck.write_text(deck_text(header, netlist, group, cycles, stop_ns, args.mode, args.hold, options,
                                      max_step, breakpoints, nodes if folder in railed else None))
            log = open(folder / "convert.log", "w")
            started.append((folder, group, stop_ns, log, subprocess.Popen(
                ["ngspice", "-b", deck.name], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)))
        pending = []
        for folder, group, stop_ns, log, process in started:
            process.wait()
            log.close()
            text = (folder / "convert.log").read_text()
            if process.returncode == 0 and "simulation(s) aborted" not in text:
                continue
            stop = re.search(r"Timestep too small.*", text)
            if stop is None:
                failed.append(f"{folder / 'convert.log'} (exit {process.returncode})")
                continue
            print(f"convert: {folder.name} did not run through under {options}, max step {max_step} ns; "
                  f"its log is kept as convert.stopped{attempt}.log, and it runs again", file=sys.stderr)
            kept = folder / f"convert.stopped{attempt}.log"
            (folder / "convert.log").rename(kept)
            pending.append((folder, group, stop_ns))
        if not pending:
            break
        retried += len(pending)
    failed += [f"{folder} (a timestep too small under every setting)" for folder, _, _ in pending]
    fit = None
    if loop_fit is not None:
        try:
            fit = loop_fit.result()
        except (measure.MeasureError, OSError) as error:
            failed.append(f"the model's loop filter runs ({error})")
    usage = os.times()
    cpu = usage.children_user + usage.children_system
    print(f"convert: ngspice took {cpu:.0f} s of CPU, {time.time() - wall:.0f} s of wall time", file=sys.stderr)
    if failed:
        sys.exit("convert: ngspice failed, see " + ", ".join(failed))

    try:
        if args.hold is not None:
            print(f"error_mv = {hold_error_mv(run_dir, cycles, args.hold):.4f}")
            print(f"select_edges = {select_edges(run_dir)}")
            print(f"cpu_s = {cpu:.1f}")
            return
        codes = []
        powers = []
        edges = 0
        differing = 0
        overrange_codes = None
        for folder, group, _ in runs:
            if folder.name == "overrange":
                overrange_codes = results(folder, group, cycles)
            else:
                codes += results(folder, group, cycles)
                powers.append(power_mw(folder, vdd, vddd))
            edges += select_edges(folder)
            count, checked = code_disagreements(folder)
            differing += count
            print(f"convert: {folder.name}: {count} of {checked} phi2 phases apply another code than the one counted",
                  file=sys.stderr)
        for vin, code in zip(inputs, codes):
            print(f"convert: input {vin:+.4f} V gives code {code}, {measure.code_to_voltage(code, cycles):+.6f} V",
                  file=sys.stderr)
        excursions = {folder: rail_figures(folder) for folder in sorted(railed)}
        if args.figures == "offset":
            print(f"offset_mv = {1e3 * (measure.code_to_voltage(codes[0], cycles) - inputs[0]):.4f}")
            print(f"disagreements = {differing}")
        elif args.figures == "code":
            for code in codes:
                print(f"code = {code}")
                print(f"voltage = {measure.code_to_voltage(code, cycles):.6f}")
            print(f"disagreements = {differing}")
        else:
            predicted = model_fit.model_codes(fit, inputs, cycles)
            for vin, code in zip(inputs, predicted):
                print(f"convert: the model gives code {code} for {vin:+.4f} V", file=sys.stderr)
            print(f"code_error_pct = {measure.code_error_pct(inputs, codes, cycles):.5f}")
            print(f"model_error_pct = {model_fit.model_error_pct(predicted, codes, cycles):.5f}")
            print(f"residual_pct = {measure.residual_pct(inputs, codes, cycles):.5f}")
            print(f"power_mw = {sum(sum(power.values()) for power in powers) / len(powers):.4f}")
            for supply in ("vdda", "vddd", "ref"):
                print(f"power_{supply}_mw = {sum(power[supply] for power in powers) / len(powers):.4f}")
            print(f"select_edges = {edges}")
            print(f"disagreements = {differing}")
            zero_code = codes[inputs.index(0.0)]
            print(f"convert: the overrange transient gives codes {overrange_codes[0]} and {overrange_codes[1]} "
                  f"for {OVERRANGE_INPUTS[0]:+.2f} and {OVERRANGE_INPUTS[1]:+.2f} V", file=sys.stderr)
            print(f"overrange_code = {overrange_codes[0]}")
            print(f"recovery_pct = {recovery_pct(overrange_codes[1], zero_code, cycles):.5f}")
        for folder, (volts, span) in excursions.items():
            suffix = "" if folder.name == "overrange" else f"_{folder.name}"
            print(f"excursion{suffix}_v = {volts:.4f}")
            print(f"device{suffix}_v = {span:.4f}")
        print(f"retried_transients = {retried}")
        print(f"cpu_s = {cpu:.1f}")
    except (measure.MeasureError, OSError, ValueError, KeyError) as error:
        sys.exit(f"convert: {error}")


if __name__ == "__main__":
    main()
