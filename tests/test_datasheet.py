"""The datasheet's parsers, margins and refusals."""

import dataclasses
import json
import shutil
from pathlib import Path

import pytest

from nowel_tally import model
from loading import load_script

ROOT = Path(__file__).resolve().parent.parent
CELLS = {"convert": "* The cells of bench convert\n* int1, extracted by Magic\n* bias\n",
         "ota_loop": "* The cells of bench ota_loop\n* ota, extracted by Magic\n* cmfb, extracted by Magic\n",
         "model": "* The cells of bench model\n* int1, extracted by Magic\n* ota2\n",
         "settle": "* The cells of bench settle\n* int1, extracted by Magic\n"}
NOISE = {"int1_noise_v": 40e-6, "comparator_noise_v": 300e-6, "int1_spectrum_hz": (1e3, 1e5, 3e6),
         "int1_spectrum_v2_hz": (2e-13, 4e-15, 1e-15), "int2_noise_v": 240e-6, "adder_noise_v": 150e-6}
# Rows measured under conditions of their own, as values.csv names them
CONDITIONS = {"level_up_rise": "ss_cold vdd=3.6", "level_up_fall": "ss_cold vdd=3.6", "level_up_rails": "ss_cold vdd=3.6",
              "ota2_phase_margin_ff_hot": "ff_cold temp=85 vdd=3.0"}


def load_datasheet():
    return load_script("datasheet", ROOT / "scripts" / "datasheet.py")


@pytest.fixture(scope="module")
def datasheet():
    return load_datasheet()


def passing_value(row):
    """A value inside a row's limits, nearer the lower one."""
    if row.minimum is not None and row.maximum is not None:
        return (3 * row.minimum + row.maximum) / 4
    if row.minimum is not None:
        return row.minimum + 1.0
    return 0.75 * row.maximum


def write_config(folder, rows, corners, datasheet, skip=()):
    """report.json, values.csv, table.md and one run folder a bench, as signoff leaves them."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    values = ["row,where,value,unit,netlist"]
    items = []
    for row in rows:
        about = row.about.replace("|", r"\|")
        if row.name in skip:
            lines.append(f"| {about} | {row.limit} |  | {row.unit} |  |  |  | not measured |")
            items.append({"name": row.name, "status": "fail", "text": f"there is no [[bench]] named {row.bench} yet",
                          "pending": "the bench is not built yet"})
            continue
        value = passing_value(row)
        if row.samples:
            places = [f'"tt, {row.statistic or "worst"} of {row.samples} samples"']
        elif row.name in CONDITIONS:
            places = [CONDITIONS[row.name]]
        else:
            places = [corner for corner in (row.corners or corners)]
        for place in places:
            unit = f'"{row.unit}"' if " " in row.unit else row.unit
            values.append(f"{row.name},{place},{value},{unit},schematic")
        lines.append(f"| {about} | {row.limit} | {value} | {row.unit} | tt | {value} | {value} | met |")
        items.append({"name": row.name, "status": "pass", "text": "met"})
        run = spec / row.bench / ("tt_sample_1" if row.samples else (row.corners or corners)[0])
        run.mkdir(parents=True, exist_ok=True)
        (run / "cells.spice").write_text(CELLS.get(row.bench, f"* The cells of bench {row.bench}\n* bias\n"))
    (spec / "table.md").write_text("\n".join(lines) + "\n")
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    report = {"version": "1.6c", "verdict": "OPEN", "checks": {"spec": {"items": items, "notes": []}}}
    (folder / "report.json").write_text(json.dumps(report))


def write_model_run(folder, corner, params, sndr_precise):
    run = folder / corner
    run.mkdir(parents=True, exist_ok=True)
    record = dataclasses.asdict(params)
    record["unit_sigma"] = 0.0012
    (run / "parameters.json").write_text(json.dumps(record))
    (run / "cells.spice").write_text(CELLS["model"])
    figures = {"sndr_precise_db": sndr_precise, "sndr_fast_db": 80.0, "sndr_precise_nodwa_db": 70.0,
               "sndr_fast_nodwa_db": 65.0, "gain_error_pct": -0.1, "offset_mv": 0.3, "int1_noise_uv": 40.0,
               "comparator_noise_uv": 300.0, "unit_sigma_pct": 0.12}
    text = "model: loop filter, 3 runs of 24 cycles\n" + "".join(f"{name} = {value}\n" for name, value in figures.items())
    (run / "command.log").write_text(text)


def make_tree(base, datasheet, power_split=True, skip=()):
    """A small sign-off tree that holds every input of the datasheet."""
    tree = base / "signoff"
    corners = datasheet.corner_names(datasheet.LIMITS)
    rows = datasheet.rows_of(datasheet.LIMITS) + datasheet.rows_of(datasheet.CONFIGURATIONS[0][1])
    write_config(tree / "nowel_tally", rows, corners, datasheet, skip)
    write_config(tree / "int1", datasheet.rows_of(datasheet.CONFIGURATIONS[1][1]),
                 datasheet.corner_names(datasheet.CONFIGURATIONS[1][1]), datasheet)

    # power split of convert at tt, and the flow's estimate
    spec = tree / "nowel_tally" / "spec"
    log = "convert: input +0.8000 V gives code 288555, +0.801667 V\ncode_error_pct = 0.1\npower_mw = 2.4877\n"
    if power_split:
        log += "power_vdda_mw = 2.2000\npower_vddd_mw = 0.0377\npower_ref_mw = 0.2500\n"
    (spec / "convert" / "tt" / "command.log").write_text(log)
    (spec / "flow" / "tt").mkdir(parents=True, exist_ok=True)
    (spec / "flow" / "tt" / "command.log").write_text("violations = 0\npower_uw = 41.50\n")

    # model runs with nominal parameters and noise
    params = model.Parameters(**NOISE)
    record = model.sine_record(params, "precise", 0.9, 17, 1024, dwa=True)
    sndr = round(model.sndr_db(record, 17), 3)
    for corner in corners:
        write_model_run(spec / "model", corner, params, sndr)
    return tree


@pytest.fixture(scope="module")
def tree(tmp_path_factory, datasheet):
    return make_tree(tmp_path_factory.mktemp("tree"), datasheet)


def quick(datasheet, monkeypatch):
    """Fewer model conversions, so a whole run stays short."""
    monkeypatch.setattr(datasheet, "LEVELS_DBFS", (-40, -6, 1))
    monkeypatch.setattr(datasheet, "LEVEL_CONVERSIONS", 64)
    monkeypatch.setattr(datasheet, "TRIM_CONVERSIONS", 20)
    monkeypatch.setattr(datasheet.input_range, "DC_STEP_V", 0.01)
    monkeypatch.setattr(datasheet.input_range, "SINE_STEP_V", 0.02)
    monkeypatch.setattr(datasheet.input_range, "SINE_CONVERSIONS", 48)


# Margins

def test_margin_sign_for_min_and_max_limits(datasheet):
    floor = datasheet.Row(name="pm", figure="ota_loop.dm_pm_deg", about="pm", minimum=55.0)
    ceiling = datasheet.Row(name="settling", figure="settle.time_ns", about="settling", maximum=60.0)
    both = datasheet.Row(name="offset", figure="offset.offset_mv", about="offset", minimum=-12.0, maximum=12.0)
    print("margins:", datasheet.margin(floor, 60.04), datasheet.margin(ceiling, 51.09))
    assert datasheet.margin(floor, 60.04) == pytest.approx(5.04)
    assert datasheet.margin(floor, 50.0) == pytest.approx(-5.0)
    assert datasheet.margin(ceiling, 51.09) == pytest.approx(8.91)
    assert datasheet.margin(ceiling, 66.0) == pytest.approx(-6.0)
    assert datasheet.margin(both, -4.39) == pytest.approx(7.61)
    assert datasheet.margin(both, 4.48) == pytest.approx(7.52)
    assert datasheet.margin(both, -13.0) == pytest.approx(-1.0)


def test_worst_margin_in_both_orders(datasheet):
    ceiling = datasheet.Row(name="settling", figure="settle.time_ns", about="settling", maximum=60.0)
    floor = datasheet.Row(name="pm", figure="ota_loop.dm_pm_deg", about="pm", minimum=55.0)
    assert datasheet.worst_margin(ceiling, [48.0, 51.0]) == pytest.approx(9.0)
    assert datasheet.worst_margin(ceiling, [51.0, 48.0]) == pytest.approx(9.0)
    assert datasheet.worst_margin(floor, [60.0, 71.0]) == pytest.approx(5.0)
    assert datasheet.worst_margin(floor, [71.0, 60.0]) == pytest.approx(5.0)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_margin(floor, [])


# Parsers on known input

def test_values_and_statuses_of_a_known_tree(datasheet, tree):
    corners = datasheet.corner_names(datasheet.LIMITS)
    rows = datasheet.rows_of(datasheet.LIMITS) + datasheet.rows_of(datasheet.CONFIGURATIONS[0][1])
    results, report = datasheet.results_of(tree, "nowel_tally", rows, corners, corners)
    by_name = {result.row.name: result for result in results}
    print("settling:", by_name["settling"].cells, by_name["settling"].margin)
    assert report["verdict"] == "OPEN"
    assert by_name["settling"].cells["ss_hot"] == "45"
    assert by_name["settling"].margin == pytest.approx(15.0)
    assert by_name["phase_margin"].margin == pytest.approx(1.0)
    assert by_name["power"].cells["ss_cold"] == "n/a"
    assert by_name["offset"].cells["ss_hot"] == "n/a"
    assert by_name["level_up_rise"].cells["ss_cold"].endswith("at VDDA 3.6 V")
    assert by_name["settling"].source == "extracted int1"
    assert by_name["phase_margin"].source == "extracted ota and cmfb"
    assert by_name["linearity"].source == "extracted int1, rest schematic"
    assert by_name["sndr_precise"].source == "model from extracted int1, rest schematic"
    assert by_name["startup"].source == "schematic"


def test_three_sigma_row_spans_both_values(datasheet, tmp_path):
    folder = tmp_path / "config"
    row = datasheet.Row(name="offset", figure="offset.offset_mv", about="Offset, |mean| + 3 sigma", unit="mV",
                        minimum=-12.0, maximum=12.0, samples=20, statistic="3sigma")
    (folder / "spec" / "offset" / "tt_sample_1").mkdir(parents=True)
    (folder / "spec" / "offset" / "tt_sample_1" / "cells.spice").write_text(CELLS["settle"])
    (folder / "spec" / "values.csv").write_text(
        'row,where,value,unit,netlist\noffset,"tt, 3sigma of 20 samples",4.48,mV,schematic\n'
        'offset,"tt, 3sigma of 20 samples",-4.39,mV,schematic\n')
    (folder / "spec" / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        r"| Offset, \|mean\| + 3 sigma | at least -12, at most 12 | 4.48 | mV | tt | -4.39 | 4.48 | met |" + "\n")
    (folder / "report.json").write_text(json.dumps({"version": "1", "verdict": "PASS",
                                                    "checks": {"spec": {"items": [], "notes": []}}}))
    results, _ = datasheet.results_of(tmp_path, "config", [row], ["tt", "ss_hot"], ["tt", "ss_hot"])
    print("offset:", results[0].cells)
    assert results[0].cells["tt"] == "-4.39 to 4.48 (mean ∓ 3σ, 20 samples)"
    assert results[0].cells["ss_hot"] == "n/a"
    assert results[0].margin == pytest.approx(7.52)


def test_unmeasured_row_is_written_as_such(datasheet, tmp_path):
    tree = make_tree(tmp_path, datasheet, skip=("logic_bench",))
    corners = datasheet.corner_names(datasheet.LIMITS)
    rows = datasheet.rows_of(datasheet.LIMITS)
    results, _ = datasheet.results_of(tree, "nowel_tally", rows + datasheet.rows_of(datasheet.CONFIGURATIONS[0][1]),
                                      corners, corners)
    logic = [result for result in results if result.row.name == "logic_bench"][0]
    print("logic_bench:", logic.status, logic.cells)
    assert logic.margin is None
    assert logic.status == "not measured: the bench is not built yet"
    assert logic.cells["tt"] == "not measured"
    assert logic.cells["ff_cold"] == "n/a"


def test_recorded_tables_parse(datasheet):
    text = (ROOT / "doc" / "recorded_runs.rst").read_text()
    points, failed, netlist = datasheet.sweep_points(text)
    offsets, _, mc_netlist = datasheet.mc_offsets(text)
    print(f"{len(points)} sweep points, {len(offsets)} offsets, {netlist}, {mc_netlist}")
    assert len(points) + len(failed) >= 11
    assert all(-1.0 < vin < 1.0 for _, vin, _ in points)
    assert len(offsets) >= 2


def test_recorded_sections_known_answer(datasheet):
    text = "\n".join([
        ".. sweep start", "``make sweep`` from the schematic.", "", ".. list-table::", "   :header-rows: 1", "",
        "   * - Corner", "     - Input (V)", "     - Result (V)", "     - Code error (% FS)", "     - Disagreements",
        "     - CPU (s)",
        "   * - tt", "     - +0.40", "     - +0.402000", "     - +0.1000", "     - 0", "     - 400",
        "   * - tt", "     - -0.40", "     - failed", "     - timestep too small", "     - ", "     - ",
        "", "Closing words.", ".. sweep end",
        ".. mc start", "From the schematic.", "", ".. list-table::", "   :header-rows: 1", "",
        "   * - Sample", "     - Offset (mV)", "     - Disagreements", "     - CPU (s)",
        "   * - 1", "     - +1.000", "     - 0", "     - 1",
        "   * - 2", "     - -3.000", "     - 0", "     - 1",
        "   * - 3", "     - failed", "     - crash", "     - ",
        ".. mc end", ""])
    points, failed, netlist = datasheet.sweep_points(text)
    assert points == [("tt", 0.4, 0.1)]
    assert failed == [("tt", -0.4)]
    assert netlist == "schematic"
    offsets, failed, _ = datasheet.mc_offsets(text)
    assert offsets == [1.0, -3.0]
    assert failed == [3]
    mean, sigma, bound = datasheet.spread(offsets)
    assert mean == pytest.approx(-1.0)
    assert sigma == pytest.approx(2 ** 1.5)
    assert bound == pytest.approx(1.0 + 3 * 2 ** 1.5)

    # a code error that its result does not give is garbled
    with pytest.raises(datasheet.DatasheetError, match="code error"):
        datasheet.sweep_points(text.replace("+0.1000", "-0.1000"))
    with pytest.raises(datasheet.DatasheetError, match="cells"):
        datasheet.sweep_points(text.replace("     - 400\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.mc_offsets(text.replace("+1.000", "one"))
    with pytest.raises(datasheet.DatasheetError, match="single mc"):
        datasheet.mc_offsets(text.replace(".. mc end", ""))


def test_ports_match_the_rtl_and_the_modulator(datasheet):
    rtl = (ROOT / "rtl" / "nowel_tally_logic.sv").read_text()
    modulator = (ROOT / "analog" / "modulator.spice").read_text()
    datasheet.check_ports(rtl, modulator)
    with pytest.raises(datasheet.DatasheetError, match="logic's ports"):
        datasheet.check_ports(rtl.replace("output logic        CM_RST,\n", ""), modulator)
    with pytest.raises(datasheet.DatasheetError, match="modulator's ports"):
        datasheet.check_ports(rtl, modulator.replace(" sample vdda", " vdda"))


def test_parameters_round_trip(datasheet, tmp_path):
    params = model.Parameters(b1=0.49, **NOISE)
    write_model_run(tmp_path, "tt", params, 90.0)
    rebuilt, sigma = datasheet.read_parameters(tmp_path / "tt" / "parameters.json")
    assert rebuilt == params
    assert sigma == pytest.approx(0.0012)
    record = json.loads((tmp_path / "tt" / "parameters.json").read_text())
    del record["leak1"]
    (tmp_path / "tt" / "parameters.json").write_text(json.dumps(record))
    with pytest.raises(datasheet.DatasheetError, match="leak1"):
        datasheet.read_parameters(tmp_path / "tt" / "parameters.json")


@pytest.mark.parametrize("name, value", [("int1_spectrum_hz", [1e3, 1e5]), ("int1_spectrum_v2_hz", "1e-13"),
                                         ("int1_spectrum_hz", [1e3, "x", 3e6]), ("units", [1.0] * 6)])
def test_parameters_with_a_garbled_list_fail(datasheet, tmp_path, name, value):
    write_model_run(tmp_path, "tt", model.Parameters(**NOISE), 90.0)
    record = json.loads((tmp_path / "tt" / "parameters.json").read_text())
    record[name] = value
    (tmp_path / "tt" / "parameters.json").write_text(json.dumps(record))
    with pytest.raises(datasheet.DatasheetError, match=name.split("_")[0]):
        datasheet.read_parameters(tmp_path / "tt" / "parameters.json")


def test_zero_repeatability_grows_with_noise(datasheet):
    quiet = datasheet.zero_repeatability(model.Parameters(), "fast", 10)
    noisy = datasheet.zero_repeatability(model.Parameters(int1_noise_v=200e-6), "fast", 10)
    print("quiet:", quiet, "noisy:", noisy)
    assert quiet[1] == 0.0
    assert noisy[1] > 0.0


# Whole runs

def test_whole_run_writes_every_output(datasheet, tree, tmp_path, monkeypatch):
    quick(datasheet, monkeypatch)
    assert datasheet.main([str(tree), "--out", str(tmp_path)]) == 0
    text = (tmp_path / "datasheet.rst").read_text()
    assert text.startswith(".. Generated by ``make datasheet``")
    assert "The input range is -0.9" in text and "to +0.9" in text and "is monotonic and saturates" in text
    for name in ("spectrum.png", "sndr_level.png", "code_error.png", "offset_histogram.png"):
        assert (tmp_path / name).stat().st_size < 100_000
        assert f".. figure:: {name}" in text
    assert ".. figure:: int1.png" in text
    assert "2.2000 mW" in text
    assert "0.0415 mW" in text
    assert "None" not in text


def test_missing_power_split_fails(datasheet, tmp_path, capsys):
    tree = make_tree(tmp_path, datasheet, power_split=False)
    assert datasheet.main([str(tree), "--out", str(tmp_path / "out")]) == 1
    assert "power_vdda_mw" in capsys.readouterr().err
    assert not (tmp_path / "out" / "datasheet.rst").exists()


def append(path, text):
    with open(path, "a") as stream:
        stream.write(text)


def test_missing_or_garbled_inputs_fail(datasheet, tree, tmp_path, capsys):
    spoiled = tmp_path / "signoff"
    cases = {
        "report.json": lambda: (spoiled / "nowel_tally" / "report.json").unlink(),
        "values.csv": lambda: (spoiled / "int1" / "spec" / "values.csv").write_text("row,where,value\n"),
        "not a number": lambda: append(spoiled / "nowel_tally" / "spec" / "values.csv", "settling,tt,fast,ns,schematic\n"),
        "no line for": lambda: (spoiled / "nowel_tally" / "spec" / "table.md").write_text(
            "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"),
        "parameters.json": lambda: (spoiled / "nowel_tally" / "spec" / "model" / "ss_hot" / "parameters.json").unlink(),
        "power_uw": lambda: (spoiled / "nowel_tally" / "spec" / "flow" / "tt" / "command.log").write_text("violations = 0\n"),
        "cells.spice": lambda: shutil.rmtree(spoiled / "nowel_tally" / "spec" / "settle"),
        "same run": lambda: (spoiled / "nowel_tally" / "spec" / "model" / "ss_hot" / "command.log").write_text(
            (tree / "nowel_tally" / "spec" / "model" / "ss_hot" / "command.log").read_text().replace(
                "sndr_precise_db = ", "sndr_precise_db = 1")),
    }
    for message, spoil in cases.items():
        shutil.rmtree(spoiled, ignore_errors=True)
        shutil.copytree(tree, spoiled)
        spoil()
        print("spoiled:", message)
        assert datasheet.main([str(spoiled), "--out", str(tmp_path / "out")]) == 1
        assert message in capsys.readouterr().err
        assert not (tmp_path / "out" / "datasheet.rst").exists()


def test_model_run_that_stopped_is_unmeasured(datasheet, tmp_path):
    write_model_run(tmp_path, "tt", model.Parameters(), 90.0)
    (tmp_path / "ss_hot").mkdir()
    (tmp_path / "ss_hot" / "command.log").write_text("model: ngspice failed in loop_2, see its run.log\n")
    figures = datasheet.model_figures(tmp_path, ["tt", "ss_hot", "ff_cold"])
    assert sorted(figures) == ["tt"]
    assert figures["tt"]["sndr_precise_db"] == pytest.approx(90.0)

    # a run that printed only some figures is garbled
    (tmp_path / "ss_hot" / "command.log").write_text("sndr_precise_db = 80.0\n")
    with pytest.raises(datasheet.DatasheetError, match="sndr_fast_db"):
        datasheet.model_figures(tmp_path, ["tt", "ss_hot"])


def test_the_run_names_its_commit(datasheet, tmp_path):
    import subprocess
    repo = tmp_path / "clone"
    repo.mkdir()
    git = ["git", "-C", str(repo), "-c", "user.name=test", "-c", "user.email=test@example.com"]
    subprocess.run(git + ["init", "-q"], check=True)
    (repo / "a.txt").write_text("a\n")
    subprocess.run(git + ["add", "a.txt"], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "a"], check=True)
    head = subprocess.run(git + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    folder = repo / "build" / "signoff"
    folder.mkdir(parents=True)
    assert datasheet.checkout_commit(folder) == head
    outside = tmp_path / "outside"
    outside.mkdir()
    assert datasheet.checkout_commit(outside) is None
