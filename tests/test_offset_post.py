"""Offset post script against drift records with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

from nowel_tally.measure import MeasureError
from loading import load_script

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 162.76e-9
LEAD = 40e-9
RESETS = 3


def load():
    sys.path.insert(0, str(ROOT / "benches"))
    return load_script("offset_post", ROOT / "benches" / "offset_post.py")


def drift_record(path, offset_v, cycles=16, first_step=4e-3):
    """Integrator output for codes 4 and 3 in turn, with an input offset.

    x1 steps at the start of each phi2 by b1 times the offset plus the DAC term
    of its code, and the first cycle after the reset adds a start-up step that
    the figure must leave out.
    """
    time = np.arange(0, (RESETS + cycles) * PERIOD - LEAD + 2e-9, 0.1e-9)
    since_rise = (time + LEAD) % PERIOD
    phase = np.where((since_rise > 84e-9) & (since_rise < PERIOD - 0.2e-9), 3.3, 0.0)
    reset = np.where(time < RESETS * PERIOD - LEAD + 1e-9, 3.3, 0.0)
    x1 = np.zeros_like(time)
    for cycle in range(cycles):
        start = (RESETS + cycle) * PERIOD - LEAD + 84e-9
        dac = -1 / 14 if cycle % 2 == 0 else 1 / 14
        step = 0.5 * offset_v + dac + (first_step if cycle == 0 else 0.0)
        x1 += np.where(time >= start, step * (1 - np.exp(-np.clip(time - start, 0, None) / 5e-9)), 0.0)
    np.savetxt(path, np.column_stack([time, x1, phase, reset, np.full_like(time, 1.5)]))


def figure_of(post, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("offset_mv")]
    assert len(lines) == 1
    return float(lines[0].split("=")[1])


@pytest.mark.parametrize("offset_v", [3e-3, -1.5e-3, 0.0])
def test_offset_of_a_known_drift(tmp_path, monkeypatch, capsys, offset_v):
    post = load()
    drift_record(tmp_path / "offset.txt", offset_v)
    figure = figure_of(post, tmp_path, monkeypatch, capsys)
    assert figure == pytest.approx(offset_v * 1e3, abs=0.01)


def test_offset_sign_follows_the_input(tmp_path, monkeypatch, capsys):
    post = load()
    drift_record(tmp_path / "offset.txt", 2e-3)
    positive = figure_of(post, tmp_path, monkeypatch, capsys)
    drift_record(tmp_path / "offset.txt", -2e-3)
    negative = figure_of(post, tmp_path, monkeypatch, capsys)
    assert positive == pytest.approx(2.0, abs=0.01)
    assert negative == pytest.approx(-2.0, abs=0.01)


def test_offset_ignores_the_start_up_step(tmp_path, monkeypatch, capsys):
    post = load()
    drift_record(tmp_path / "offset.txt", 1e-3, first_step=20e-3)
    assert figure_of(post, tmp_path, monkeypatch, capsys) == pytest.approx(1.0, abs=0.01)


def test_offset_fails_on_a_short_record(tmp_path, monkeypatch):
    post = load()
    drift_record(tmp_path / "offset.txt", 1e-3, cycles=15)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1


def test_offset_fails_without_a_reset(tmp_path):
    post = load()
    time = np.linspace(0, 1e-6, 1001)
    phase = np.where((time % PERIOD) > 84e-9, 3.3, 0.0)
    with pytest.raises(MeasureError):
        post.offset_mv(time, np.zeros_like(time), phase, np.zeros_like(time))


def test_offset_fails_on_missing_or_garbled_records(tmp_path, monkeypatch):
    post = load()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    (tmp_path / "offset.txt").write_text("0 1 2 3 4\n1e-9 x 2 3 4\n")
    assert post.main() == 1
    (tmp_path / "offset.txt").write_text("0 1 2 3\n1e-9 1 2 3\n")
    assert post.main() == 1
