"""Flow bench parsers against reports with known answers."""

from pathlib import Path

import pytest

from nowel_tally.measure import MeasureError
from loading import load_script

ROOT = Path(__file__).resolve().parent.parent

DRC_REPORT = """\
violation type: Short
\tsrcs: net12 net40
\tbbox = ( 41.52, 60.3 ) - ( 41.72, 60.5 ) on Layer Metal2
violation type: Metal2.MinSpc
\tsrcs: net7 PIN/VDD
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 17 violations.
[INFO DRT-0199]   Number of violations = 17.
[INFO DRT-0195] Start 64th optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 5 net violations.
[INFO ANT-0001] Found 6 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""


def load():
    return load_script("flow_bench", ROOT / "benches" / "flow.py")


@pytest.fixture(scope="module")
def flow():
    return load()


def sta_log(setup="3.7786", hold="0.0965"):
    return f"""\
[INFO ORD-0030] Using 1 thread(s).
nowel: check_setup begin
nowel: check_setup end
nowel: annotation begin
Found 2 unannotated drivers.
 clkload0/Y
 clkload1/Y
Found 0 partially unannotated drivers.
nowel: annotation end
nowel: slack begin
worst slack max {setup}
worst slack min {hold}
nowel: slack end
nowel: electrical begin
nowel: electrical end
"""


POWER_LOG = """\
nowel: power begin
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           4.7398e-05 2.6383e-06 5.7772e-08 5.0094e-05  38.8%
Combinational        2.3790e-05 3.0498e-05 1.0119e-07 5.4389e-05  42.1%
Clock                1.6216e-05 8.5452e-06 2.5306e-08 2.4786e-05  19.2%
----------------------------------------------------------------
Total                8.7403e-05 4.1682e-05 1.8427e-07 1.2927e-04 100.0%
                          67.6%      32.2%       0.1%
nowel: power end
"""


# Route violations

def test_clean_route_counts_zero(flow):
    assert flow.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_drc_entries_counted(flow):
    assert flow.drc_violations(DRC_REPORT) == 2
    print("two DRC entries counted")


def test_route_log_takes_the_last_count(flow):
    assert flow.route_violations(DRC_REPORT, ROUTE_LOG) == 2


def test_report_and_log_must_agree(flow):
    with pytest.raises(MeasureError):
        flow.route_violations("", ROUTE_LOG)


def test_garbled_drc_report_fails(flow):
    with pytest.raises(MeasureError):
        flow.drc_violations(DRC_REPORT + "12 violations in total\n")


def test_missing_report_fails(flow, tmp_path):
    with pytest.raises(MeasureError):
        flow.read_report(tmp_path / "5_route_drc.rpt")


def test_route_log_without_count_fails(flow):
    with pytest.raises(MeasureError):
        flow.route_violations("", "[INFO DRT-0195] Start 1st optimization iteration.\n")


def test_antenna_takes_the_last_check(flow):
    assert flow.antenna_violations(ROUTE_LOG) == 1


def test_antenna_check_missing_fails(flow):
    with pytest.raises(MeasureError):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


# Slack

def test_slacks_read(flow):
    assert flow.worst_slacks(sta_log()) == (pytest.approx(3.7786), pytest.approx(0.0965))


def test_negative_slack_stays_negative(flow):
    setup, hold = flow.worst_slacks(sta_log(setup="-1.2500", hold="-0.0300"))
    assert setup == pytest.approx(-1.25)
    assert hold == pytest.approx(-0.03)
    print("negative slacks kept their sign")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(flow, order):
    figures = {"slow": (2.5, 0.4), "fast": (4.0, -0.1)}
    setup, hold = flow.worst_of({name: figures[name] for name in order})
    assert (setup, hold) == (2.5, -0.1)


def test_worst_of_needs_both_corners(flow):
    with pytest.raises(MeasureError):
        flow.worst_of({"slow": (2.5, 0.4)})


@pytest.mark.parametrize("setup", ["INF", "", "3.77 ns", "nan"])
def test_garbled_slack_fails(flow, setup):
    with pytest.raises(MeasureError):
        flow.worst_slacks(sta_log(setup=setup))


def test_missing_slack_section_fails(flow):
    with pytest.raises(MeasureError):
        flow.worst_slacks(sta_log().replace("nowel: slack end\n", ""))


def test_setup_warnings_are_returned(flow):
    log = sta_log().replace("nowel: check_setup end", "Warning: There are 2 unconstrained endpoints.\nnowel: check_setup end")
    assert flow.setup_problems(log) == ["Warning: There are 2 unconstrained endpoints."]
    assert flow.setup_problems(sta_log()) == []


def test_dummy_loads_may_stay_unannotated(flow):
    assert flow.unannotated(sta_log()) == []


def test_unannotated_net_is_returned(flow):
    log = sta_log().replace("Found 2 unannotated", "Found 3 unannotated").replace(" clkload1/Y\n", " clkload1/Y\n _0761_/X\n")
    assert flow.unannotated(log) == ["_0761_/X"]


def test_annotation_count_mismatch_fails(flow):
    with pytest.raises(MeasureError):
        flow.unannotated(sta_log().replace("Found 2 unannotated", "Found 4 unannotated"))


def test_electrical_violators_counted(flow):
    log = sta_log().replace("nowel: electrical end", "_0761_/X 0.0400 0.0612 -0.0212 (VIOLATED)\nnowel: electrical end")
    assert flow.electrical_violators(log) == 1
    assert flow.electrical_violators(sta_log()) == 0


# Power

def test_power_total_in_microwatt(flow):
    assert flow.total_power_uw(POWER_LOG) == pytest.approx(129.27, abs=0.01)
    print("power total read as 129.27 uW")


def test_power_that_does_not_add_up_fails(flow):
    with pytest.raises(MeasureError):
        flow.total_power_uw(POWER_LOG.replace("1.2927e-04 100.0%", "2.5854e-04 100.0%"))


def test_power_without_total_fails(flow):
    with pytest.raises(MeasureError):
        flow.total_power_uw(POWER_LOG.replace("Total   ", "Sum     "))


def test_sta_script_loads_one_corner(flow, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    script = flow.sta_script(tmp_path, "slow_1p08V_125C", power=False)
    assert script.count("read_liberty") == 1
    assert "sg13g2_stdcell_slow_1p08V_125C.lib" in script
    assert "6_final.spef" in script and "report_power" not in script
