"""Model fits and readers on data with a known answer."""

import numpy as np
import pytest

from nowel_tally import fit as bench
from nowel_tally import model
from nowel_tally.measure import MeasureError


def first_integrator_runs(b, gain, offset, leak, sign=1.0):
    runs = []
    for vin in (-0.8, 0.0, 0.8):
        _, counts = model.convert_dc(model.Parameters(), vin, 24)
        masks = model.dwa_masks(counts)
        levels = bench.dac_levels(masks)
        x1 = [0.0]
        for level in levels:
            x1.append(leak * x1[-1] + b * (gain * vin + offset - level))
        runs.append((vin, masks, sign * np.array(x1)))
    return runs


def test_first_integrator_fit_recovers_known_values():
    fit = bench.fit_first_integrator(first_integrator_runs(0.504, 1.002, 1e-3, 0.999))
    assert fit["polarity"] == 1
    assert fit["b1"] == pytest.approx(0.504, rel=1e-9)
    assert fit["input_gain"] == pytest.approx(1.002, rel=1e-9)
    assert fit["offset_v"] == pytest.approx(1e-3, rel=1e-6)
    assert fit["leak1"] == pytest.approx(0.999, rel=1e-9)
    assert fit["fit_rms_v"] < 1e-9


def test_first_integrator_fit_reads_an_inverted_output():
    fit = bench.fit_first_integrator(first_integrator_runs(0.5, 0.998, -2e-3, 1.0, sign=-1.0))
    assert fit["polarity"] == -1
    assert fit["b1"] == pytest.approx(0.5, rel=1e-9)
    assert fit["input_gain"] == pytest.approx(0.998, rel=1e-9)
    assert fit["offset_v"] == pytest.approx(-2e-3, rel=1e-6)


def test_first_integrator_fit_needs_two_inputs():
    runs = first_integrator_runs(0.5, 1.0, 0.0, 1.0)[1:2]
    with pytest.raises(MeasureError):
        bench.fit_first_integrator(runs)
    with pytest.raises(MeasureError):
        vin, masks, x1 = runs[0]
        bench.fit_first_integrator([(vin, masks, x1[:-1])])


def second_integrator_runs(b2, leak, offset, seed=5, start=0.0, cubic=0.0):
    """Sampled x1 of 24 cycles and x2 before the first cycle and after each."""
    rng = np.random.default_rng(seed)
    runs = []
    for _ in range(3):
        x1 = rng.uniform(-0.1, 0.1, 24)
        x2 = [start]
        for value in x1:
            x2.append(leak * x2[-1] + cubic * x2[-1] ** 3 + b2 * value + offset)
        runs.append((x1, np.array(x2)))
    return runs


def test_second_integrator_fit_recovers_known_values():
    fit = bench.fit_second_integrator(second_integrator_runs(1.01, 0.98, 2e-4))
    assert fit["b2"] == pytest.approx(1.01, rel=1e-9)
    assert fit["leak2"] == pytest.approx(0.98, rel=1e-9)
    assert fit["offset2_v"] == pytest.approx(2e-4, rel=1e-6)
    fit = bench.fit_second_integrator(second_integrator_runs(0.99, 0.999, -3e-4))
    assert fit["b2"] == pytest.approx(0.99, rel=1e-9)
    assert fit["offset2_v"] == pytest.approx(-3e-4, rel=1e-6)
    assert abs(fit["cubic2_per_v2"]) < 1e-6


def test_second_integrator_fit_keeps_a_compression_out_of_the_leak():
    fit = bench.fit_second_integrator(second_integrator_runs(1.0, 0.99995, 0.0, start=0.5, cubic=3e-4))
    assert fit["leak2"] == pytest.approx(0.99995, abs=1e-9)
    assert fit["cubic2_per_v2"] == pytest.approx(3e-4, rel=1e-6)
    fit = bench.fit_second_integrator(second_integrator_runs(1.0, 0.99995, 0.0, start=0.5, cubic=-3e-4))
    assert fit["cubic2_per_v2"] == pytest.approx(-3e-4, rel=1e-6)


def test_second_integrator_fit_needs_the_sampled_x1_of_every_cycle():
    x1, x2 = second_integrator_runs(1.0, 0.99, 0.0)[0]
    with pytest.raises(MeasureError):
        bench.fit_second_integrator([(x1, x2[:-1])])


def test_second_integrator_fit_refuses_a_leak_above_one():
    with pytest.raises(MeasureError, match="leak2"):
        bench.fit_second_integrator(second_integrator_runs(1.0, 1.004, -1e-3, start=0.05))
    fit = bench.fit_second_integrator(second_integrator_runs(1.0, 0.996, -1e-3, start=0.05))
    assert fit["leak2"] == pytest.approx(0.996, rel=1e-9)


def test_adder_fit_recovers_weights_and_refuses_an_inverted_input():
    rng = np.random.default_rng(6)
    runs = []
    for vin in (-0.8, 0.0, 0.8):
        x1 = rng.uniform(-0.1, 0.1, 25)
        x2 = rng.uniform(-0.2, 0.2, 25)
        y = 0.102 * (vin + 3.9 * x1 + 2.1 * x2) - 1e-3
        runs.append((vin, x1, x2, y))
    fit = bench.fit_adder(runs)
    assert fit["adder_scale_v"] == pytest.approx(0.102, rel=1e-9)
    assert fit["adder_x1"] == pytest.approx(3.9, rel=1e-9)
    assert fit["adder_x2"] == pytest.approx(2.1, rel=1e-9)
    assert fit["adder_offset_v"] == pytest.approx(-1e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        bench.fit_adder([(vin, x1, x2, -y) for vin, x1, x2, y in runs])


def write_steps(path, cycles, drop=None):
    """A record with phi2 falling just after each clock rise and x1 = the number of the cycle it ends."""
    rows = []
    for cycle in range(bench.RESET_CYCLES + cycles + 1):
        rise = bench.cycle_start_ns(cycle) * 1e-9
        if cycle == drop:
            level = 0.0
        else:
            level = 3.3
        rows.append((rise - 76e-9, cycle - 1, 1 - cycle, 0.1 * (cycle - 1), 0.0))
        for offset, phase in ((-75e-9, 0.0), (-70e-9, level), (-3e-9, level), (1e-9, 0.0)):
            rows.append((rise + offset, cycle, -cycle, 0.1 * cycle, phase))
    rows.sort()
    path.write_text("\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_phase2_ends_take_the_state_before_each_rise(tmp_path):
    path = tmp_path / "steps.txt"
    write_steps(path, 4)
    x1, x2, y = bench.phase2_ends(path, 4)
    cycles = np.arange(bench.RESET_CYCLES, bench.RESET_CYCLES + 5)
    assert np.allclose(x1, cycles)
    assert np.allclose(x2, -cycles)
    assert np.allclose(y, 0.1 * cycles)


def test_phase1_ends_take_the_state_before_each_phi2_rise(tmp_path):
    path = tmp_path / "steps.txt"
    write_steps(path, 4)
    x1, x2 = bench.phase1_ends(path, 4)
    cycles = np.arange(bench.RESET_CYCLES, bench.RESET_CYCLES + 4)
    assert np.allclose(x1, cycles)
    assert np.allclose(x2, -cycles)
    write_steps(path, 4, drop=bench.RESET_CYCLES + 2)
    with pytest.raises(MeasureError):
        bench.phase1_ends(path, 4)


def test_phase2_ends_fail_on_a_missing_phase_or_file(tmp_path):
    path = tmp_path / "steps.txt"
    write_steps(path, 4, drop=bench.RESET_CYCLES + 2)
    with pytest.raises(MeasureError):
        bench.phase2_ends(path, 4)
    with pytest.raises(MeasureError):
        bench.phase2_ends(tmp_path / "none.txt", 4)
    path.write_text("0 1 2\n")
    with pytest.raises(MeasureError):
        bench.phase2_ends(path, 4)


SCHEMATIC_UNITS = "\n".join(
    [f"xup{unit} topp botp{unit} cap_cmim w=8.165u l=8.165u ; unit" for unit in range(7)]
    + [f"xun{unit} topn botn{unit} cap_cmim w=8.165u l=8.165u" for unit in range(7)]
    + ["xcfp sump x1n cap_cmim w=30u l=30u", "xdummy vssa vssa cap_cmim w=8.165u l=8.165u"])
EXTRACTED_UNITS = "\n".join(
    [f"X{unit} topp botp{unit} cap_cmim l=8.17u w=8.17u" for unit in range(7)]
    + [f"X{unit + 10} xcaps_topn xcaps_botn{unit} cap_cmim l=8.17u w=8.17u" for unit in range(7)]
    + ["X30 vssa vssa cap_cmim l=8.17u w=8.17u"])


def test_unit_size_from_schematic_and_extraction():
    assert bench.unit_size_um2(SCHEMATIC_UNITS) == pytest.approx(8.165 ** 2)
    assert bench.unit_size_um2(EXTRACTED_UNITS) == pytest.approx(8.17 ** 2)
    with pytest.raises(MeasureError):
        bench.unit_size_um2("\n".join(SCHEMATIC_UNITS.splitlines()[1:]))
    with pytest.raises(MeasureError):
        bench.unit_size_um2(SCHEMATIC_UNITS.replace("w=8.165u l=8.165u ; unit", "l=8.165u"))


def test_cmim_sigma_from_the_kit_line(tmp_path):
    line = ".param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'\n"
    (tmp_path / "capacitors_mod_mismatch.lib").write_text("* caps\n" + line)
    assert bench.cmim_sigma(tmp_path) == pytest.approx(0.01)
    (tmp_path / "capacitors_mod_mismatch.lib").write_text(line.replace("0.01", "0.02"))
    assert bench.cmim_sigma(tmp_path) == pytest.approx(0.02)
    (tmp_path / "capacitors_mod_mismatch.lib").write_text("* no such parameter\n")
    with pytest.raises(MeasureError):
        bench.cmim_sigma(tmp_path)
    with pytest.raises(MeasureError):
        bench.cmim_sigma(tmp_path / "missing")


def test_model_error_takes_the_worst_input_either_way():
    cycles = 64
    full = model.full_scale_code(cycles)
    assert bench.model_error_pct([100, 1000], [100 + 160, 1000], cycles) == pytest.approx(100 * 160 / full)
    assert bench.model_error_pct([100, 1000], [100, 1000 - 320], cycles) == pytest.approx(100 * 320 / full)
    assert bench.model_error_pct([100 + 320, 1000], [100, 1000 + 160], cycles) == pytest.approx(100 * 320 / full)
    with pytest.raises(MeasureError):
        bench.model_error_pct([1, 2], [1], cycles)


def test_read_taps_averages_each_column(tmp_path):
    path = tmp_path / "taps.txt"
    rows = [[t] + [(2 * k - 6) / 7 * 0.1 + 1e-3 * t for k in range(7)] for t in (0.0, 2.0)]
    path.write_text("\n".join(" ".join(str(v) for v in row) for row in rows) + "\n")
    taps = bench.read_taps(path)
    assert taps[0] == pytest.approx(-0.6 / 7 + 1e-3)
    assert taps[6] == pytest.approx(0.6 / 7 + 1e-3)
    path.write_text("0 1 2\n")
    with pytest.raises(MeasureError):
        bench.read_taps(path)


def fake_ngspice(tmp_path, body):
    """An ngspice stand-in on PATH that answers from the deck's text."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return {"PATH": f"{folder}:/usr/bin:/bin"}


def make_deck(setting):
    return f"deck {setting[0]} step {setting[1]}\n"


def test_a_stopped_run_runs_again_under_the_next_setting(tmp_path):
    env = fake_ngspice(tmp_path, 'if grep -q "gear.*step 1.0" run.sp; then echo "Timestep too small"; exit 1; fi\n'
                                 'echo done\n')
    decks = [(tmp_path / "a", make_deck), (tmp_path / "b", make_deck)]
    assert bench.run_decks(decks, env) == 2
    assert (tmp_path / "a" / "run.stopped0.log").is_file()
    assert "trap" in (tmp_path / "a" / "run.sp").read_text()


def test_a_run_that_never_runs_through_or_crashes_fails(tmp_path):
    env = fake_ngspice(tmp_path, 'echo "Timestep too small"\n')
    with pytest.raises(MeasureError):
        bench.run_decks([(tmp_path / "a", make_deck)], env)


def test_a_crash_is_not_run_again(tmp_path):
    env = fake_ngspice(tmp_path, 'echo "segmentation fault"; exit 2\n')
    with pytest.raises(MeasureError):
        bench.run_decks([(tmp_path / "a", make_deck)], env)
    assert not (tmp_path / "a" / "run.stopped0.log").exists()


def test_a_leak_above_one_fails_the_first_integrator_fit():
    with pytest.raises(MeasureError, match="leak1"):
        bench.fit_first_integrator(first_integrator_runs(0.5, 1.0, 0.0, 1.002))
    assert bench.fit_first_integrator(first_integrator_runs(0.5, 1.0, 0.0, 0.998))["leak1"] == pytest.approx(0.998)


def bench_inputs(folder, first_line):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* tt\n.temp 27\n")
    (folder / "cells.spice").write_text(f"* {first_line}\n.subckt bias a b\nr1 a b 1k\n.ends bias\n")
    return folder / "header.spice", folder / "cells.spice"


def test_run_key_follows_the_circuit_not_the_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exit 0\n")["PATH"])
    decks = lambda header, netlist: [f".include {header}\n.include {netlist}\nvin a 0 0.8\n"]
    header, netlist = bench_inputs(tmp_path / "convert", "The cells of bench convert")
    other_header, other_netlist = bench_inputs(tmp_path / "model", "The cells of bench model")
    key = bench.run_key(header, netlist, decks(header, netlist))
    assert bench.run_key(other_header, other_netlist, decks(other_header, other_netlist)) == key
    other_netlist.write_text(other_netlist.read_text().replace("1k", "2k"))
    assert bench.run_key(other_header, other_netlist, decks(other_header, other_netlist)) != key
    assert bench.run_key(header, netlist, [decks(header, netlist)[0].replace("0.8", "0.0")]) != key


def test_two_benches_share_one_set_of_loop_filter_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exit 0\n")["PATH"])
    monkeypatch.setattr(bench.phases, "phase_edges", lambda *args: {})
    monkeypatch.setattr(bench.phases, "breakpoint_times", lambda edges: [])
    made = []

    def run_loop_filter(inputs, makes, folder, env, jobs):
        made.append(folder)
        fit = {name: 0.5 for name in bench.FIT_FIELDS}
        fit.update(thresholds=(-0.1, 0.1), retried_runs=0)
        return fit

    monkeypatch.setattr(bench, "run_loop_filter", run_loop_filter)
    fits = []
    for name in ("convert", "model"):
        header, netlist = bench_inputs(tmp_path / name, f"The cells of bench {name}")
        fits.append(bench.loop_filter(header, netlist, tmp_path / name / "run", {}, shared=tmp_path / "shared"))
        assert "loop filter runs in" in (tmp_path / name / "run" / "loop_filter.txt").read_text()
    assert len(made) == 1
    assert fits[0] == fits[1]
    assert fits[1]["thresholds"] == (-0.1, 0.1)


def test_a_garbled_shared_fit_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text('{"b1": 0.5}\n')
    with pytest.raises(MeasureError, match="no polarity"):
        bench.read_shared_fit(path)
    path.write_text("{")
    with pytest.raises(MeasureError):
        bench.read_shared_fit(path)
    with pytest.raises(MeasureError):
        bench.read_shared_fit(tmp_path / "missing.json")


def test_sweep_counts_swing_x2_past_the_loops_own():
    x1, x2 = [0.0], [0.0]
    for level in bench.dac_levels(model.dwa_masks(bench.SWEEP_COUNTS)):
        x2.append(x2[-1] + x1[-1])
        x1.append(x1[-1] - 0.5 * level)
    assert len(bench.SWEEP_COUNTS) == bench.STEP_CYCLES
    assert max(abs(value) for value in x1) < 0.25
    assert max(x2) > 0.5 and min(x2) < -0.4
