"""The record script's statistics and its section update."""

import math
from pathlib import Path

import pytest
from loading import load_script

ROOT = Path(__file__).resolve().parent.parent


def load_record():
    return load_script("record", ROOT / "scripts" / "record.py")


def test_mc_summary_known_answer():
    record = load_record()
    mean, sigma, bound = record.mc_summary([1.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(math.sqrt(2.0))
    assert bound == pytest.approx(2.0 + 3 * math.sqrt(2.0))

    # a negative mean counts by its size
    mean, sigma, bound = record.mc_summary([-1.0, -3.0])
    assert mean == pytest.approx(-2.0)
    assert bound == pytest.approx(2.0 + 3 * math.sqrt(2.0))

    with pytest.raises(ValueError):
        record.mc_summary([1.0])


def test_sections_are_replaced_in_place():
    record = load_record()
    text = "Intro\n"
    text = record.replace_section(text, "sweep", "first\n")
    assert ".. sweep start\nfirst\n.. sweep end\n" in text
    text = record.replace_section(text + "\nTail\n", "sweep", "second\n")
    assert "first" not in text
    assert text.index("second") < text.index("Tail")
    assert text.count(".. sweep start") == 1


def test_sweep_inputs_span_the_range():
    record = load_record()
    assert len(record.SWEEP_INPUTS) == 11
    assert record.SWEEP_INPUTS[0] == pytest.approx(-0.95)
    assert record.SWEEP_INPUTS[-1] == pytest.approx(0.95)
    assert record.SWEEP_INPUTS[5] == pytest.approx(0.0, abs=1e-12)


def test_tables_mark_failed_runs():
    record = load_record()
    table = record.sweep_table([("tt", 0.4, {"voltage": 0.401, "disagreements": 0.0, "cpu_s": 500.0}),
                                ("tt", -0.4, {"failed": "timestep too small", "wall_s": 10.0})])
    assert "+0.0500" in table
    assert "failed" in table
    table = record.mc_table([(1, {"offset_mv": 1.0, "disagreements": 0.0, "cpu_s": 1.0}),
                             (2, {"offset_mv": 3.0, "disagreements": 0.0, "cpu_s": 1.0}),
                             (3, {"failed": "exit 1", "wall_s": 1.0})])
    assert "2 of 3 samples gave a figure" in table
    assert "sigma 1.41 mV" in table
