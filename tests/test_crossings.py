"""Crossings script: parsing, judging and failed runs, with a stand-in ngspice."""

import math
import os
import stat
import sys
from pathlib import Path

import pytest
from loading import load_script

ROOT = Path(__file__).resolve().parent.parent

NGSPICE_OUTPUT = """
Note: No compatibility mode selected!

Circuit: comparator decision time, offset and supply current

Doing analysis at TEMP = 85.000000 and TNOM = 27.000000

No. of Data Rows : 4113
tstrobe             =  3.355200e-07
tout                =  3.398700e-07
cycle 2 delay 4.35 ns
tout                =  5.012000e-07
cycle 3 delay 2.5 ns
qdda                =  -7.81200e-12 from=  3.355200e-07 to=  9.865600e-07
offset_mv = -0.0004
current_ua = 12.04
decision_ns = 4.35
ngspice-45 done
"""


def load():
    return load_script("crossings", ROOT / "scripts" / "crossings.py")


def test_figures_of_a_known_output():
    crossings = load()
    figures = crossings.parse_figures(NGSPICE_OUTPUT)
    assert figures["decision_ns"] == pytest.approx(4.35)
    assert figures["current_ua"] == pytest.approx(12.04)
    assert figures["offset_mv"] == pytest.approx(-0.0004)

    # the last of repeated values, and no windowed measure
    assert figures["tout"] == pytest.approx(5.012e-7)
    assert "qdda" not in figures
    assert crossings.missing_figures("comparator", figures) == []
    assert crossings.analysis_temperatures(NGSPICE_OUTPUT) == {85.0}


def test_missing_or_garbled_figure_is_reported():
    crossings = load()
    figures = crossings.parse_figures(NGSPICE_OUTPUT.replace("decision_ns = 4.35", "decision_ns = nan"))
    assert "decision_ns" not in figures
    assert crossings.missing_figures("comparator", figures) == ["decision_ns"]
    assert crossings.missing_figures("comparator", {"current_ua": 12.0, "decision_ns": math.nan}) == ["decision_ns"]
    assert crossings.missing_figures("settle", {}) == ["time_ns"]


def test_errors_in_a_log():
    crossings = load()
    assert crossings.log_errors(NGSPICE_OUTPUT) == []

    failed = NGSPICE_OUTPUT + " meas tran tout when v(out)=0.6 fall=1 failed!\nError: measure  tout  when(WHEN) : out of interval\n"
    assert crossings.log_errors(failed) == ["measure tout failed"]
    assert crossings.log_errors(failed, may_fail=["tout"]) == []

    stopped = NGSPICE_OUTPUT + "doAnalyses: TRAN:  Timestep too small; time = 2.1e-07\n"
    assert len(crossings.log_errors(stopped)) == 1
    assert crossings.log_errors("Error: unknown subckt: xdut\n")


def test_limits_judge_both_sides():
    crossings = load()
    margin = crossings.Figure("ota2_loop", "dm_pm_deg", low=55, source="spec")
    assert margin.verdict(57.0) == ""
    assert margin.verdict(54.1) == "miss"
    scale = crossings.Figure("quantizer", "threshold_scale", low=0.9, high=1.1)
    assert scale.verdict(1.0) == ""
    assert scale.verdict(0.85) == "miss"
    assert scale.verdict(1.2) == "miss"
    budget = crossings.Figure("quantizer", "ladder_ua", high=50, source="budget")
    assert budget.verdict(55.6) == "above"
    assert budget.verdict(45.7) == ""
    assert scale.limit_text() == "0.9 to 1.1 (row)"


def test_misses_and_exit_code_in_either_order():
    crossings = load()
    good = {"crossing": "ss_cold_hv", "bench": "ota2_loop", "failed": "", "cpu_s": 0.8,
            "figures": {"dm_pm_deg": 71.0, "cm_pm_deg": 80.3}}
    bad = {"crossing": "ff_hot_lv", "bench": "ota2_loop", "failed": "", "cpu_s": 0.9,
           "figures": {"dm_pm_deg": 54.1, "cm_pm_deg": 73.8}}
    for results in ([good, bad], [bad, good]):
        misses, above = crossings.findings(results)
        assert [(item["crossing"], item["figure"], item["value"]) for item in misses] == [("ff_hot_lv", "dm_pm_deg", 54.1)]
        assert above == []
        assert crossings.exit_code(results, misses) == 2
    assert crossings.exit_code([good], []) == 0

    broken = {"crossing": "ff_cold_wcs", "bench": "settle", "failed": "no time_ns", "cpu_s": 30.0, "figures": {}}
    for results in ([good, broken], [broken, good]):
        assert crossings.exit_code(results, crossings.findings(results)[0]) == 1
    assert "failed" in crossings.table([good, broken], ["ss_cold_hv", "ff_cold_wcs"])


def test_crossing_headers():
    crossings = load()
    text, _ = crossings.ngrun.header("ff_hot_lv", crossings.CROSSINGS["ff_hot_lv"])
    assert "mos_ff" in text and "res_bcs" in text and "cap_bcs" in text
    assert ".temp 85\n" in text and ".param vdd=3.0\n" in text and ".param vddd=1.08\n" in text
    text, _ = crossings.ngrun.header("ss_cold_hv", crossings.CROSSINGS["ss_cold_hv"])
    assert "mos_ss" in text and "res_wcs" in text and "cap_wcs" in text
    assert ".temp -40\n" in text and ".param vdd=3.6\n" in text and ".param vddd=1.08\n" in text
    text, _ = crossings.ngrun.header("ff_cold_wcs", crossings.CROSSINGS["ff_cold_wcs"])
    assert "mos_ff" in text and "res_wcs" in text and ".param vddd=1.32\n" in text


def test_benches_come_from_the_configuration(tmp_path):
    crossings = load()
    entries = crossings.bench_entries()
    assert list(entries) == crossings.BENCHES
    assert entries["comparator"]["may_fail"] == ["tout"]
    assert entries["settle"]["post"].endswith("settle_post.py")
    assert entries["level_up"]["post"] == ""
    assert all(entry["deck"].exists() for entry in entries.values())

    project = tmp_path / "project.toml"
    project.write_text('[[bench]]\nname = "settle"\ndeck = "benches/settle.sp"\n')
    with pytest.raises(SystemExit):
        crossings.bench_entries(project, ["settle", "quantizer"])


def stand_in(tmp_path, monkeypatch, output, code=0, post=None):
    """A deck, a stand-in ngspice that prints output, and the bench entry that runs them."""
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat {tmp_path / 'output.txt'}\nexit {code}\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    (tmp_path / "output.txt").write_text(output)
    deck = tmp_path / "comparator.sp"
    deck.write_text("comparator stand-in\n.end\n")
    command = ""
    if post is not None:
        script = tmp_path / "post.py"
        script.write_text(post)
        command = f"{sys.executable} {script}"
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")
    return {"deck": deck, "post": command, "may_fail": ["tout"], "minutes": 1}


def test_run_gives_figures(tmp_path, monkeypatch):
    crossings = load()
    entry = stand_in(tmp_path, monkeypatch, NGSPICE_OUTPUT)
    result = crossings.run_bench("ff_hot_lv", "comparator", entry, tmp_path / "out")
    assert result["failed"] == ""
    assert result["figures"]["decision_ns"] == pytest.approx(4.35)
    assert (tmp_path / "out" / "ff_hot_lv" / "comparator" / "run.sp").read_text().startswith("comparator stand-in\n* ff_hot_lv\n")


def test_failed_runs_fail(tmp_path, monkeypatch):
    crossings = load()
    out = tmp_path / "out"

    # exit code
    entry = stand_in(tmp_path, monkeypatch, NGSPICE_OUTPUT, code=1)
    assert "exit code 1" in crossings.run_bench("ff_hot_lv", "comparator", entry, out)["failed"]

    # missing figure
    entry = stand_in(tmp_path, monkeypatch, NGSPICE_OUTPUT.replace("decision_ns = 4.35\n", ""))
    assert crossings.run_bench("ff_hot_lv", "comparator", entry, out)["failed"] == "no decision_ns"

    # wrong temperature
    entry = stand_in(tmp_path, monkeypatch, NGSPICE_OUTPUT)
    assert "not -40" in crossings.run_bench("ss_cold_hv", "comparator", entry, out)["failed"]

    # no analysis at all
    entry = stand_in(tmp_path, monkeypatch, "Circuit: comparator stand-in\n")
    assert crossings.run_bench("ff_hot_lv", "comparator", entry, out)["failed"] == "no analysis ran"

    # failing post script
    entry = stand_in(tmp_path, monkeypatch, NGSPICE_OUTPUT, post="import sys\nsys.exit(3)\n")
    assert "post script exit code 3" in crossings.run_bench("ff_hot_lv", "comparator", entry, out)["failed"]


def test_post_figures_are_added(tmp_path, monkeypatch):
    crossings = load()
    output = NGSPICE_OUTPUT.replace("decision_ns = 4.35\n", "")
    entry = stand_in(tmp_path, monkeypatch, output, post="print('decision_ns = 6.5')\n")
    result = crossings.run_bench("ff_hot_lv", "comparator", entry, tmp_path / "out")
    assert result["failed"] == ""
    assert result["figures"]["decision_ns"] == pytest.approx(6.5)


def test_drawn_cells_take_their_extracted_netlists(tmp_path):
    crossings = load()
    for cell in crossings.DRAWN:
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    deck = ("t\n.include /p/analog/int1.spice\n.include /p/analog/ota2.spice\n.include /p/analog/ota.spice\n"
            ".nodeset v(xint1.xota.tail)=2.28 v(xint1.vbcm)=0.83 v(xota.tail)=2.2\n")
    text = crossings.drawn_netlists(deck, tmp_path)
    assert f".include {tmp_path / 'int1.spice'}" in text
    assert f".include {tmp_path / 'ota.spice'}" in text
    assert ".include /p/analog/ota2.spice" in text
    assert "v(xint1.xota_tail)=2.28" in text and "v(xint1.vbcm)=0.83" in text and "v(xota.tail)=2.2" in text
    (tmp_path / "ota.spice").unlink()
    with pytest.raises(SystemExit):
        crossings.drawn_netlists(deck, tmp_path)
