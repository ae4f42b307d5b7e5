#!/usr/bin/env python3
"""Logic through the stock OpenROAD flow."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nowel_tally.measure import MeasureError  # noqa: E402

DESIGN = "nowel_tally_logic"
PLATFORM = "ihp-sg13g2"
SDC = ROOT / "flow" / "nowel_tally_logic.sdc"
CORNERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
TYPICAL = "typ_1p20V_25C"
# Every comparator output is given a toggle every other cycle, more than a
# dithering code needs (one output moves per code step), so the power estimate
# errs high. START, MODE and RST_N are held during a conversion.
THERM_ACTIVITY = 0.5
MARK = "nowel:"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DRC_LINES = [re.compile(r"violation type: .+"), re.compile(r"srcs: .*"),
             re.compile(r"bbox = \(.*\) on Layer \S+"), re.compile(r"bbox = \(.*\)")]


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: report missing ({error.strerror})") from None


def drc_violations(text):
    """Entries of the detailed router's DRC report, which it leaves empty when clean."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if not any(pattern.fullmatch(line) for pattern in DRC_LINES):
            raise MeasureError(f"DRC report line {number} not understood: {line!r}")
        if line.startswith("violation type:"):
            count += 1
    return count


def last_count(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise MeasureError(f"route log: no {what}")
    return int(found[-1])


def route_violations(drc_report, route_log):
    """DRC entries of the final route, checked against the router's own last count."""
    listed = drc_violations(drc_report)
    counted = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "final violation count")
    if listed != counted:
        raise MeasureError(f"DRC report lists {listed} violations, the route log counts {counted}")
    return listed


def antenna_violations(route_log):
    """Nets that break the antenna rule at the last check after detailed routing."""
    return last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna check")


def section(log, name):
    """Lines that the STA script printed between its marks for one section."""
    match = re.search(rf"^{MARK} {name} begin\n(.*?)^{MARK} {name} end$", log, re.M | re.S)
    if not match:
        raise MeasureError(f"STA log: section {name} missing")
    return match.group(1)


def worst_slacks(log):
    """Worst setup and hold slack in ns, recovery and removal included."""
    text = section(log, "slack")
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise MeasureError(f"STA log: worst {kind} slack not found or not a number: {found}")
        slacks[kind] = float(found[0])
    return slacks["max"], slacks["min"]


def setup_problems(log):
    """Lines of check_setup, which prints nothing when every endpoint is clocked and constrained."""
    return [line for line in section(log, "check_setup").splitlines() if line.strip()]


def electrical_violators(log):
    """Pins over the Liberty or SDC limits of slew, capacitance or fanout."""
    text = section(log, "electrical")
    return len(re.findall(r"\(VIOLATED\)", text))


def unannotated(log):
    """Driver pins that the SPEF left without parasitics.

    CTS places dummy loads (clkload*) whose outputs drive no net, so those are
    expected and left out.
    """
    text = section(log, "annotation")
    total = re.search(r"^Found (\d+) unannotated drivers\.$", text, re.M)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.$", text, re.M)
    if not total or not partial:
        raise MeasureError("STA log: parasitic annotation report not understood")
    pins = [line.strip() for line in text.splitlines() if line.startswith(" ")]
    if len(pins) != int(total.group(1)) + int(partial.group(1)):
        raise MeasureError("STA log: unannotated pins do not match their count")
    return [pin for pin in pins if not re.fullmatch(r"clkload\d+/\S+", pin)]


def total_power_uw(log):
    text = section(log, "power")
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$", text, re.M)
    if len(found) != 1:
        raise MeasureError("STA log: no single Total row in the power report")
    internal, switching, leakage, total = (float(value) for value in found[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.02 * total:
        raise MeasureError(f"STA log: power total {total} W does not add up")
    return total * 1e6


def worst_of(per_corner):
    """Worst setup and hold slack over the slow and fast corners."""
    missing = set(CORNERS) - set(per_corner)
    if missing:
        raise MeasureError(f"no slack for corner {', '.join(sorted(missing))}")
    setup = min(slacks[0] for slacks in per_corner.values())
    hold = min(slacks[1] for slacks in per_corner.values())
    return setup, hold


def openroad():
    """The OpenROAD binary of the ORFS install, the one that ran the flow."""
    try:
        binary = Path(os.environ["FLOW_HOME"]).parent / "tools" / "install" / "OpenROAD" / "bin" / "openroad"
    except KeyError:
        raise MeasureError("FLOW_HOME is not set") from None
    if not os.access(binary, os.X_OK):
        raise MeasureError(f"{binary} not found")
    return str(binary)


def liberty(corner):
    """The kit's own Liberty of one corner.

    The flow repairs with the copy in its platform folder, an older revision
    whose tables differ by a few tens of ps. Slack is judged with the kit's.
    """
    if "PDK_ROOT" not in os.environ:
        raise MeasureError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner}.lib"


def sta_script(results, corner, power):
    """One openroad session on the final layout, with one Liberty corner loaded."""
    lines = [
        f"read_db {results / '6_final.odb'}",
        f"read_liberty {liberty(corner)}",
        f"read_sdc {SDC}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {results / '6_final.spef'}",
        "set_cmd_units -time ns",
        "set ::sta_recovery_removal_checks_enabled 1",
    ]

    def wrap(name, commands):
        lines.append(f'puts "{MARK} {name} begin"')
        lines.extend(commands)
        lines.append(f'puts "{MARK} {name} end"')

    wrap("check_setup", ["check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops "
                         "-generated_clocks -no_input_delay -no_output_delay"])
    wrap("annotation", ["report_parasitic_annotation -report_unannotated"])
    if power:
        wrap("power", ["set_power_activity -input -activity 0",
                       f"set_power_activity -input_ports [get_ports {{THERM[*]}}] -activity {THERM_ACTIVITY}",
                       "report_power -digits 4"])
    else:
        wrap("slack", ["report_worst_slack -max -digits 4", "report_worst_slack -min -digits 4"])
        wrap("electrical", ["report_check_types -max_slew -max_capacitance -max_fanout -violators"])
        lines.append(f"report_checks -path_delay max -group_path_count 3 -format full_clock_expanded > paths_{corner}_setup.rpt")
        lines.append(f"report_checks -path_delay min -group_path_count 3 -format full_clock_expanded > paths_{corner}_hold.rpt")
    return "\n".join(lines) + "\n"


def run_sta(folder, results, corner, power=False):
    script = folder / f"sta_{corner}.tcl"
    script.write_text(sta_script(results, corner, power))
    log = folder / f"sta_{corner}.log"
    with open(log, "w") as output:
        done = subprocess.run([openroad(), "-exit", "-no_init", "-threads", "1", script.name],
                              cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"^(Error|\[ERROR)", text, re.M):
        raise MeasureError(f"openroad failed at {corner}, see {log}")
    if setup_problems(text):
        raise MeasureError(f"check_setup at {corner}: " + "; ".join(setup_problems(text)))
    missing = unannotated(text)
    if missing:
        raise MeasureError(f"no parasitics at {corner} on {', '.join(missing[:5])}")
    return text


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="ORFS work folder (default: SIGNOFF_DIR/orfs or build/flow)")
    parser.add_argument("--reuse", action="store_true", help="hand runs only: report on the run already in the work folder")
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work = args.work or (folder / "orfs" if "SIGNOFF_DIR" in os.environ else folder)
    work = work.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()

    try:
        # Run the flow
        if not args.reuse:
            progress(f"running ORFS in {work}, log in {folder / 'orfs.log'}")
            with open(folder / "orfs.log", "w") as output:
                done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], stdout=output, stderr=subprocess.STDOUT)
            if done.returncode != 0:
                raise MeasureError(f"the flow stopped with exit code {done.returncode}, see {folder / 'orfs.log'}")
            progress(f"flow done after {time.time() - started:.0f} s")
        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"

        # Count route violations
        route_log = read_report(logs / "5_2_route.log")
        read_report(reports / "drt_antennas.log")
        drc = route_violations(read_report(reports / "5_route_drc.rpt"), route_log)
        antenna = antenna_violations(route_log)
        progress(f"detailed-route DRC violations {drc}, antenna violations {antenna}")

        # Time each corner alone
        per_corner = {}
        for name, corner in CORNERS.items():
            log = run_sta(folder, results, corner)
            per_corner[name] = worst_slacks(log)
            progress(f"{name} ({corner}): setup slack {per_corner[name][0]:.4f} ns, hold slack {per_corner[name][1]:.4f} ns, "
                     f"{electrical_violators(log)} slew, capacitance or fanout violators")
        setup, hold = worst_of(per_corner)

        # Estimate power at typical
        power = total_power_uw(run_sta(folder, results, TYPICAL, power=True))
        progress(f"typical ({TYPICAL}): {power:.1f} uW at 6.144 MHz, THERM activity {THERM_ACTIVITY} per cycle, "
                 "RCX parasitics of the flow")
    except MeasureError as error:
        progress(f"error: {error}")
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"wall {time.time() - started:.0f} s, CPU of tools {children.ru_utime + children.ru_stime:.0f} s")
    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"power_uw = {power:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
