"""Bench post scripts against records with known answers."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nowel_tally.measure import MeasureError
from loading import load_script

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    sys.path.insert(0, str(ROOT / "benches"))
    return load_script(name, ROOT / "benches" / f"{name}.py")


def write_columns(path, *columns):
    np.savetxt(path, np.column_stack(columns))


def write_loop(path, dc_gain, pole2):
    freq = np.logspace(2, 11, 800)
    gain = dc_gain / ((1 + 1j * freq / 1e4) * (1 + 1j * freq / pole2))
    write_columns(path, freq, gain.real, gain.imag)


def margin_of(dc_gain, pole2):
    # unity where (f/pole2)^2 (1 + (f/pole2)^2) = (dc_gain 1e4 / pole2)^2
    k = (dc_gain * 1e4 / pole2) ** 2
    x = math.sqrt((-1 + math.sqrt(1 + 4 * k)) / 2)
    return 90.0 - math.degrees(math.atan(x))


@pytest.mark.parametrize("weak", ["phi1", "reset_phi2"])
def test_ota_loop_takes_the_lowest_margin(tmp_path, weak):
    post = load("ota_loop_post")
    for config in post.CONFIGS:
        pole2 = 0.5e8 if config == weak else 2e8
        write_loop(tmp_path / f"dm_{config}.txt", 1e4, pole2)
    expected = margin_of(1e4, 0.5e8)
    assert post.worst_margin(tmp_path, "dm", "test") == pytest.approx(expected, abs=0.3)


def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


@pytest.mark.parametrize("script", ["ota_loop_post", "ota2_loop_post"])
def test_ota_loop_prints_every_configuration(tmp_path, script):
    # the cm loop's weakest configuration is phi1, the dm loop's is reset_phi1
    poles = {"phi1": 2e8, "phi2": 1e8, "reset_phi1": 0.5e8, "reset_phi2": 4e8}
    for config, pole2 in poles.items():
        write_loop(tmp_path / f"dm_{config}.txt", 1e4, pole2)
        write_loop(tmp_path / f"cm_{config}.txt", 1e4, 4e8 / (pole2 / 0.5e8))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / f"{script}.py")], capture_output=True,
                         text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, check=True)
    figures = figures_of(run.stdout)
    for config, pole2 in poles.items():
        assert figures[f"dm_pm_{config}_deg"] == pytest.approx(margin_of(1e4, pole2), abs=0.3)
        assert figures[f"cm_pm_{config}_deg"] == pytest.approx(margin_of(1e4, 4e8 / (pole2 / 0.5e8)), abs=0.3)
    assert figures["dm_pm_deg"] == pytest.approx(margin_of(1e4, 0.5e8), abs=0.3)
    assert figures["cm_pm_deg"] == pytest.approx(margin_of(1e4, 0.5e8), abs=0.3)
    assert figures["dm_pm_reset_phi1_deg"] < figures["dm_pm_phi2_deg"] < figures["dm_pm_phi1_deg"]


def test_ota_loop_fails_on_a_wrapped_phase(tmp_path, monkeypatch, capsys):
    post = load("ota_loop_post")
    for loop in ("dm", "cm"):
        for config in post.CONFIGS:
            write_loop(tmp_path / f"{loop}_{config}.txt", 1e4, 1e8)

    # turn the phase of one configuration a full circle below unity
    freq, real, imag = np.loadtxt(tmp_path / "dm_phi2.txt").T
    share = np.clip(np.log10(freq / 1e2) / 2, 0, 1)
    gain = (real + 1j * imag) * np.exp(2j * np.pi * share)
    write_columns(tmp_path / "dm_phi2.txt", freq, gain.real, gain.imag)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    assert " = " not in capsys.readouterr().out


def test_ota_loop_rejects_garbled_and_missing(tmp_path):
    post = load("ota_loop_post")
    for config in post.CONFIGS:
        write_loop(tmp_path / f"dm_{config}.txt", 1e4, 1e8)
    (tmp_path / "dm_phi2.txt").write_text("1e3 2 nan-ish\n")
    with pytest.raises(MeasureError):
        post.worst_margin(tmp_path, "dm", "test")
    (tmp_path / "dm_phi2.txt").unlink()
    with pytest.raises(MeasureError):
        post.worst_margin(tmp_path, "dm", "test")


def settle_record(path, tau, step=-0.5):
    time = np.arange(0, 400e-9, 0.02e-9)
    period = 162.76e-9
    phase = np.where((time % period) > 84e-9, 3.3, 0.0) * np.where((time % period) < 160e-9, 1, 0)
    start = period + 84e-9
    x1 = np.where(time < start, 0.0, step * (1 - np.exp(-np.clip(time - start, 0, None) / tau)))
    write_columns(path, time, x1, phase)
    return start


@pytest.mark.parametrize("tau", [4e-9, 8e-9])
def test_settle_post_on_an_exponential(tmp_path, monkeypatch, capsys, tau):
    post = load("settle_post")
    settle_record(tmp_path / "settle.txt", tau)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    figure = float(capsys.readouterr().out.split("=")[1])
    # the final value is read 0.5 ns before phi2 falls, 75.5 ns after it rose
    end = 75.5e-9
    expected = -tau * math.log(100e-6 / 0.5 + math.exp(-end / tau)) * 1e9
    assert figure == pytest.approx(expected, rel=0.02)


def test_settle_post_fails_without_a_record(tmp_path, monkeypatch):
    post = load("settle_post")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    (tmp_path / "settle.txt").write_text("0 1 2\n1e-9 x 2\n")
    assert post.main() == 1


def bias_record(path, delays):
    time = np.linspace(0, 40e-6, 4001)
    columns = [time, np.full_like(time, 50e-6)]
    for delay in delays:
        # each output reaches 5 uA with a 1 us time constant from its own start
        current = np.where(time < delay, 0.0, 5e-6 * (1 - np.exp(-(time - delay) / 1e-6)))
        columns.append(current)
    write_columns(path, *columns)


def test_bias_startup_takes_the_slowest_output(tmp_path, monkeypatch, capsys):
    post = load("bias_startup_post")
    delays = [9e-6] * len(post.OUTPUTS)
    delays[3] = 11e-6
    bias_record(tmp_path / "bias_startup.txt", delays)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # the slow output enters the 5 % band ln(20) time constants after it starts, 1 us after the ramp
    assert float(lines["settle_us"]) == pytest.approx(1.0 + math.log(20), abs=0.02)

    delays = delays[::-1]
    bias_record(tmp_path / "bias_startup.txt", delays)
    assert post.main() == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["settle_us"]) == pytest.approx(1.0 + math.log(20), abs=0.02)


def test_bias_startup_fails_on_a_dead_core(tmp_path, monkeypatch):
    post = load("bias_startup_post")
    bias_record(tmp_path / "bias_startup.txt", [50e-6] * len(post.OUTPUTS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    (tmp_path / "bias_startup.txt").unlink()
    assert post.main() == 1
