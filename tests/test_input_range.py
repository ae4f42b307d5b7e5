"""Input range of the model: limits, monotonic codes and SNDR past full scale."""

import csv
import json
import dataclasses

import numpy as np
import pytest

from nowel_tally import input_range, model
from loading import load_script


@pytest.fixture
def coarse(monkeypatch):
    monkeypatch.setattr(input_range, "DC_STEP_V", 0.005)
    monkeypatch.setattr(input_range, "SINE_STEP_V", 0.01)
    monkeypatch.setattr(input_range, "SINE_CONVERSIONS", 48)


def test_extent_is_the_last_input_within_the_swing():
    inputs = np.array([0.0, 0.2, 0.4, 0.6, 0.8])
    assert input_range.bounded_extent(inputs, [0.1, 0.2, 0.5, 1.4, 0.3]) == pytest.approx(0.4)
    assert input_range.bounded_extent(inputs, [0.1, 0.2, 0.5, 0.3, 1.4]) == pytest.approx(0.6)
    assert input_range.bounded_extent(inputs, [0.1, 1.2, 0.5, 0.3, 1.4], swing_v=1.3) == pytest.approx(0.6)


@pytest.mark.parametrize("inputs, peaks", [([0.0, 0.5], [0.1, 0.2]), ([0.0, 0.5], [2.0, 2.0]),
                                           ([0.1, 0.5], [0.1, 2.0]), ([0.0, 0.5, 1.0], [0.1, 2.0])])
def test_extent_refuses_a_short_or_garbled_sweep(inputs, peaks):
    with pytest.raises(ValueError):
        input_range.bounded_extent(inputs, peaks)


def test_monotonic_catches_a_fold_back_either_way():
    assert input_range.monotonic([1, 2, 2, 5])
    assert not input_range.monotonic([1, 3, 2, 5])
    assert input_range.monotonic([5, 2, 2, 1], rising=False)
    assert not input_range.monotonic([5, 2, 3, 1], rising=False)


def test_ideal_loop_holds_dc_inputs_to_just_below_full_scale(coarse):
    negative, positive, ordered = input_range.dc_range(model.Parameters(), "fast")
    print(f"ideal loop, fast: {negative:+.3f} to {positive:+.3f} V")
    assert 0.97 <= positive < 1.0
    assert negative == pytest.approx(-positive, abs=0.006)
    assert ordered


def test_a_narrower_swing_or_an_offset_moves_the_limits(coarse, monkeypatch):
    _, positive, _ = input_range.dc_range(model.Parameters(), "fast")
    shifted = input_range.dc_range(model.Parameters(offset_v=0.02), "fast")
    print(f"offset +20 mV: {shifted[0]:+.3f} to {shifted[1]:+.3f} V, against +-{positive:.3f} V")
    assert shifted[1] == pytest.approx(positive - 0.02, abs=0.011)
    assert shifted[0] == pytest.approx(-positive - 0.02, abs=0.011)
    monkeypatch.setattr(input_range, "SWING_V", 0.3)
    assert input_range.dc_range(model.Parameters(), "fast")[1] < 0.97


def test_noise_does_not_enter_the_dc_limits(coarse):
    noisy = model.Parameters(int1_noise_v=1e-3, comparator_noise_v=5e-3)
    assert input_range.dc_range(noisy, "fast") == input_range.dc_range(model.Parameters(), "fast")


def test_sine_range_lies_near_the_dc_range(coarse):
    amplitude = input_range.sine_range(model.Parameters(), "fast")
    print(f"ideal loop, fast: sine up to {amplitude:.3f} V")
    assert 0.95 <= amplitude < 1.0


def test_sndr_falls_past_full_scale_and_with_level():
    levels = (-40, -20, -3, 1)
    sndr = input_range.sndr_against_level(model.Parameters(), "fast", levels, conversions=64)
    print("fast, ideal:", dict(zip(levels, np.round(sndr, 1))))
    assert sndr[1] - sndr[0] == pytest.approx(20, abs=3)
    assert sndr[2] > sndr[1]
    assert sndr[3] < sndr[2] - 30


def test_script_writes_both_tables(tmp_path, coarse, monkeypatch):
    script = load_script("input_range_script", "scripts/input_range.py")
    monkeypatch.setattr(input_range, "LEVELS_DBFS", (-20, 0))
    record = dataclasses.asdict(model.Parameters())
    record["unit_sigma"] = 0.0012
    (tmp_path / "parameters.json").write_text(json.dumps(record))
    assert script.main([str(tmp_path / "parameters.json"), "--out", str(tmp_path), "--conversions", "64"]) == 0
    with open(tmp_path / "range.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["mode"] for row in rows] == ["fast", "precise"]
    assert all(0.97 <= float(row["dc_positive_v"]) < 1.0 for row in rows)
    with open(tmp_path / "levels.csv") as handle:
        levels = list(csv.DictReader(handle))
    assert [float(row["level_dbfs"]) for row in levels] == [-20, 0]

    # a missing or garbled parameters file fails
    assert script.main([str(tmp_path / "absent.json"), "--out", str(tmp_path)]) == 1
    del record["leak2"]
    (tmp_path / "parameters.json").write_text(json.dumps(record))
    assert script.main([str(tmp_path / "parameters.json"), "--out", str(tmp_path)]) == 1
