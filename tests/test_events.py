"""Reading event tables and the convert bench's own figures."""

from pathlib import Path

import pytest

from nowel_tally import phases
from nowel_tally.events import bus_value, read_eprint
from nowel_tally.measure import MeasureError
from loading import load_script

ROOT = Path(__file__).resolve().parent.parent


def load_convert():
    return load_script("convert", ROOT / "benches" / "convert.py")


TABLE = """
**** Results Data ****

Time or Step
a
b
c


0.000000000e+00    0s    0s    1s
1.000000000e-09    1s    0s    1s
2.000000000e-09    1s    1s    0s
"""


def test_read_eprint_and_bus(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(TABLE)
    rows = read_eprint(path, ["a", "b", "c"])
    assert [t for t, _ in rows] == [0.0, 1e-9, 2e-9]
    assert bus_value(rows[0][1], ["a", "b", "c"]) == 1
    assert bus_value(rows[1][1], ["a", "b", "c"]) == 5
    assert bus_value(rows[2][1], ["c", "b", "a"]) == 3


def test_read_eprint_rejects_bad_tables(tmp_path):
    unknown = tmp_path / "unknown.txt"
    unknown.write_text(TABLE.replace("1s    0s    1s", "Us    0s    1s"))
    rows = read_eprint(unknown, ["a", "b", "c"])
    with pytest.raises(MeasureError):
        bus_value(rows[1][1], ["a", "b", "c"])

    short = tmp_path / "short.txt"
    short.write_text(TABLE.replace("1s    1s    0s", "1s    1s"))
    with pytest.raises(MeasureError):
        read_eprint(short, ["a", "b", "c"])

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(TABLE.replace("1s    1s    0s", "1s    x1    0s"))
    with pytest.raises(MeasureError):
        read_eprint(garbled, ["a", "b", "c"])

    with pytest.raises(MeasureError):
        read_eprint(tmp_path / "missing.txt", ["a"])


def test_select_edges_counts_only_phase2(tmp_path):
    convert = load_convert()
    names = convert.SELECT_NAMES + ["phase2", "phase2d"]
    rows = [
        "0.0 " + " ".join(["0s"] * 7) + " 0s 0s",
        "1e-9 " + " ".join(["1s"] + ["0s"] * 6) + " 0s 0s",      # phi1: not counted
        "2e-9 " + " ".join(["1s"] + ["0s"] * 6) + " 1s 1s",
        "3e-9 " + " ".join(["1s", "1s"] + ["0s"] * 5) + " 1s 1s",  # one edge in phi2
        "4e-9 " + " ".join(["1s", "1s"] + ["0s"] * 5) + " 0s 1s",
        "5e-9 " + " ".join(["0s", "1s", "1s"] + ["0s"] * 4) + " 0s 1s",  # two in phi2d
        "6e-9 " + " ".join(["0s", "1s", "1s"] + ["0s"] * 4) + " 0s 0s",
        "7e-9 " + " ".join(["0s"] * 7) + " 0s 0s",                 # after: not counted
    ]
    path = tmp_path / "select.txt"
    path.write_text("\n".join(rows) + "\n")
    assert len(read_eprint(path, names)) == 8
    assert convert.select_edges(tmp_path, start_s=0.0) == 3


def test_power_from_currents(tmp_path):
    convert = load_convert()
    # 1 mA from 3.3 V, 0.1 mA from 1.2 V, 10 uA from each reference
    (tmp_path / "currents.txt").write_text("supply_currents = -1e-3 -1e-4 -1e-5 1e-5 0\n")
    power = convert.power_mw(tmp_path, 3.3, 1.2)
    assert power["vdda"] == pytest.approx(3.3)
    assert power["vddd"] == pytest.approx(0.12)
    assert power["ref"] == pytest.approx(0.02 - 0.01)
    (tmp_path / "currents.txt").write_text("supply_currents = -1e-3 -1e-4\n")
    with pytest.raises(MeasureError):
        convert.power_mw(tmp_path, 3.3, 1.2)
    (tmp_path / "currents.txt").write_text("supply_currents = $&idda 0 0 0 0\n")
    with pytest.raises(ValueError):
        convert.power_mw(tmp_path, 3.3, 1.2)


def test_select_edges_reads_through_unknown(tmp_path):
    convert = load_convert()
    rows = [
        "0.0 " + " ".join(["1s"] + ["0s"] * 6) + " 1s 1s",
        "1e-9 " + " ".join(["Us"] + ["0s"] * 6) + " 1s 1s",
        "2e-9 " + " ".join(["0s"] + ["0s"] * 6) + " 1s 1s",    # one edge through unknown
        "3e-9 " + " ".join(["0s"] + ["0s"] * 6) + " 0s 0s",
        "4e-9 " + " ".join(["Us"] + ["0s"] * 6) + " 0s 0s",
        "5e-9 " + " ".join(["0s"] + ["0s"] * 6) + " 0s 0s",    # no edge, and in phi1
    ]
    (tmp_path / "select.txt").write_text("\n".join(rows) + "\n")
    assert convert.select_edges(tmp_path, start_s=0.0) == 1


def test_select_edges_count_from_the_first_clock_rise(tmp_path):
    convert = load_convert()
    rows = [
        "0.0 " + " ".join(["0s"] * 7) + " 0s 1s",
        "6e-8 " + " ".join(["1s"] * 7) + " 0s 1s",                 # supply ramp: not counted
        "6.1e-7 " + " ".join(["0s"] * 7) + " 0s 1s",               # after CLK starts: seven edges
        "6.2e-7 " + " ".join(["0s"] * 7) + " 0s 0s",
    ]
    (tmp_path / "select.txt").write_text("\n".join(rows) + "\n")
    assert convert.FIRST_EDGE_NS == 500.0
    assert convert.select_edges(tmp_path) == 7
    assert convert.select_edges(tmp_path, start_s=0.0) == 14
    assert convert.select_edges(tmp_path, start_s=1e-6) == 0


def test_hold_error_from_a_known_drift(tmp_path):
    convert = load_convert()
    cycles = 64
    first = convert.conversion_edges(0, cycles) + convert.RESET_CYCLES + 1
    start = convert.edge_ns(first) * 1e-9
    stop = convert.edge_ns(first + cycles) * 1e-9
    time = [0.0, start, stop]
    period = convert.PERIOD_NS * 1e-9

    # 0.1 mV a cycle on x1 is 0.2 mV a cycle at the input, for b1 = 0.5
    drift = 1e-4
    x1 = [0.0, 0.0, drift * (stop - start) / period]
    (tmp_path / "x1.txt").write_text("".join(f"{t} {v}\n" for t, v in zip(time, x1)))
    assert convert.hold_error_mv(tmp_path, cycles, 3) == pytest.approx(0.2, rel=1e-3)

    x1 = [0.0, 0.0, -drift * (stop - start) / period]
    (tmp_path / "x1.txt").write_text("".join(f"{t} {v}\n" for t, v in zip(time, x1)))
    assert convert.hold_error_mv(tmp_path, cycles, 3) == pytest.approx(-0.2, rel=1e-3)

    (tmp_path / "x1.txt").write_text("0 0\n1e-9 0\n")
    with pytest.raises(MeasureError):
        convert.hold_error_mv(tmp_path, cycles, 3)


def write_disagreement_records(folder, applied, counted, reset_until=0.5e-9):
    """One sample and one phi2 per cycle, 10 ns apart, with int_rst low from reset_until."""
    therm_rows = []
    select_rows = []
    for cycle, (units, code) in enumerate(zip(applied, counted)):
        start = cycle * 10e-9
        therm = ["1s"] * code + ["0s"] * (7 - code)
        therm_rows.append(f"{start + 1e-9} 0s " + " ".join(therm))
        therm_rows.append(f"{start + 2e-9} 1s " + " ".join(therm))
        selects = ["1s"] * units + ["0s"] * (7 - units)
        select_rows.append(f"{start + 3e-9} " + " ".join(selects) + " 0s 0s")
        select_rows.append(f"{start + 6e-9} " + " ".join(selects) + " 1s 1s")
    (folder / "therm.txt").write_text("\n".join(therm_rows) + "\n")
    (folder / "select.txt").write_text("\n".join(select_rows) + "\n")
    data = " ".join(["0s"] * 25)
    (folder / "data.txt").write_text(f"0.0 0s 1s 1s {data}\n{reset_until} 0s 1s 0s {data}\n")


def test_disagreements_count_each_differing_cycle(tmp_path):
    convert = load_convert()
    write_disagreement_records(tmp_path, [3, 4, 2, 7], [3, 4, 2, 7])
    assert convert.code_disagreements(tmp_path) == (0, 4)
    write_disagreement_records(tmp_path, [3, 5, 2, 6], [3, 4, 2, 7])
    assert convert.code_disagreements(tmp_path) == (2, 4)
    write_disagreement_records(tmp_path, [3, 4, 2, 7], [3, 5, 2, 6])
    assert convert.code_disagreements(tmp_path) == (2, 4)


def test_disagreements_skip_reset_cycles(tmp_path):
    convert = load_convert()
    write_disagreement_records(tmp_path, [1, 4, 2], [6, 4, 2], reset_until=9e-9)
    assert convert.code_disagreements(tmp_path) == (0, 2)


def test_disagreements_fail_without_records(tmp_path):
    convert = load_convert()
    write_disagreement_records(tmp_path, [3, 4], [3, 4])
    (tmp_path / "therm.txt").unlink()
    with pytest.raises(MeasureError):
        convert.code_disagreements(tmp_path)

    write_disagreement_records(tmp_path, [3, 4], [3, 4], reset_until=1.0)
    with pytest.raises(MeasureError):
        convert.code_disagreements(tmp_path)

    write_disagreement_records(tmp_path, [3, 4], [3, 4])
    lines = (tmp_path / "therm.txt").read_text().splitlines()
    lines[1] = lines[1].replace(" 1s", " Us", 2)
    (tmp_path / "therm.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        convert.code_disagreements(tmp_path)


def test_select_latches_follow_the_netlist():
    convert = load_convert()
    schematic = ".subckt int1 a b\nxswitches a b int1_switches\n.ends\n.subckt int1_switches a b\n.ends\n"
    assert convert.select_latches(schematic)[0] == "xmod.xint1.xswitches.hold0"
    extracted = ".subckt int1 a b\nX2 xswitches_hold0 p1b xswitches_lat0 vssa sg13_hv_nmos\n.ends\n"
    assert convert.select_latches(extracted)[6] == "xmod.xint1.xswitches_hold6"
    with pytest.raises(MeasureError):
        convert.select_latches(".subckt int1 a b\n.ends\n")
    with pytest.raises(MeasureError):
        convert.select_latches(".subckt int2 a b\n.ends\n")


PHASE_LOG = """edge_ns = 0.53
edge_p2_fall_ns = 0.84
edge_p2d_fall_ns = 1.49
edge_p1_rise_ns = 3.46
edge_p1d_rise_ns = 4.11
edge_strobe_rise_ns = 3.51
edge_pa_rise_ns = 29.59
edge_pa_fall_ns = 82.85
edge_p1_fall_ns = 83.20
edge_p1d_fall_ns = 83.87
edge_strobe_fall_ns = 83.19
edge_p2_rise_ns = 85.80
edge_p2d_rise_ns = 86.42
"""


def test_phase_edges_read_from_the_bench_log():
    convert = load_convert()
    edges = convert.read_edges(PHASE_LOG)
    assert edges["pa_rise"] == pytest.approx(29.59)
    assert edges["p2d_rise"] == pytest.approx(86.42)
    assert list(edges) == list(convert.PHASE_EDGES)


def test_phase_edges_reject_missing_and_outside_a_period():
    convert = load_convert()
    with pytest.raises(MeasureError):
        convert.read_edges(PHASE_LOG.replace("edge_pa_rise_ns = 29.59\n", ""))
    with pytest.raises(MeasureError):
        convert.read_edges(PHASE_LOG.replace("29.59", "-29.59"))
    with pytest.raises(MeasureError):
        convert.read_edges(PHASE_LOG.replace("86.42", "186.42"))


def test_breakpoints_lead_each_edge_and_cover_the_regeneration():
    convert = load_convert()
    times = convert.breakpoint_times(convert.read_edges(PHASE_LOG))
    assert times == sorted(set(times))
    for lead in convert.EDGE_LEADS_NS:
        assert round(29.59 - lead, 3) in times
    strobe = 3.51
    window = [at for at in times if strobe <= at <= strobe + convert.REGENERATION_NS]
    assert max(b - a for a, b in zip(window, window[1:])) <= convert.BREAK_SPACING_NS + 1e-9
    assert window[-1] == pytest.approx(strobe + convert.REGENERATION_NS)
    before, after = convert.RAMP_WINDOW_NS
    ramp = [at for at in times if 29.59 - before <= at <= 29.59 + after]
    assert ramp[0] == pytest.approx(29.59 - before) and ramp[-1] == pytest.approx(29.59 + after)
    assert max(b - a for a, b in zip(ramp, ramp[1:])) <= convert.BREAK_SPACING_NS + 1e-9
    source = phases.breakpoint_source(times, 500.0)
    assert "r=0" in source and f"{convert.PERIOD_NS:.4f}n 0)" in source


def test_recovery_in_percent_of_full_scale_either_order():
    convert = load_convert()
    cycles = 64
    total = cycles * (cycles + 1) * (cycles + 2) // 6
    # 0.2 mV apart is 0.01 % of the 2 V full scale
    apart = round(3.5 * 0.0002 * total)
    low, high = 160160, 160160 + apart
    expected = 100 * (2 * apart / (7 * total)) / 2
    assert convert.recovery_pct(high, low, cycles) == pytest.approx(expected)
    assert convert.recovery_pct(low, high, cycles) == pytest.approx(expected)
    assert expected == pytest.approx(0.01, rel=0.01)
