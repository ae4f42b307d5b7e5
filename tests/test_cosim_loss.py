"""Lost-event count of the d_cosim loss deck."""

from pathlib import Path

import pytest

from nowel_tally.events import read_eprint
from nowel_tally.measure import MeasureError
from loading import load_script

ROOT = Path(__file__).resolve().parent.parent
DELAY = 0.1e-9
STOP = 20e-9
PAIRS = [("a", "x"), ("b", "y")]


def load():
    return load_script("cosim_loss_run", ROOT / "benches" / "cosim_loss" / "run.py")


def table(path, rows):
    """Write an eprint table of a, b (inputs) and x, y (outputs)."""
    lines = ["**** Results Data ****", "", "Time or Step", "a", "b", "x", "y", "", ""]
    for time, states in rows:
        lines.append(f"{time:.9e}    " + "    ".join(f"{state}s" for state in states))
    path.write_text("\n".join(lines) + "\n")
    return read_eprint(path, ["a", "b", "x", "y"])


def test_outputs_one_delay_behind_lose_nothing(tmp_path):
    rows = table(tmp_path / "t.txt", [
        (0.0, "0000"),
        (10e-9, "1000"),
        (10.05e-9, "1100"),
        (10.1e-9, "1110"),
        (10.15e-9, "1111"),
    ])
    assert load().lost_events(rows, PAIRS, DELAY, STOP) == []


def test_one_output_never_following_is_one_loss(tmp_path):
    rows = table(tmp_path / "t.txt", [
        (0.0, "0000"),
        (10e-9, "1000"),
        (10.08e-9, "1100"),
        (10.18e-9, "1101"),
    ])
    losses = load().lost_events(rows, PAIRS, DELAY, STOP)
    assert losses == [("a", "x", 10e-9, STOP)]


def test_two_outputs_never_following_are_two_losses(tmp_path):
    rows = table(tmp_path / "t.txt", [
        (0.0, "0000"),
        (10e-9, "1000"),
        (11e-9, "1100"),
    ])
    losses = load().lost_events(rows, PAIRS, DELAY, STOP)
    assert [loss[:2] for loss in losses] == [("a", "x"), ("b", "y")]


def test_an_output_two_delays_late_is_a_loss(tmp_path):
    rows = table(tmp_path / "t.txt", [
        (0.0, "0000"),
        (10e-9, "1000"),
        (10.2e-9, "1010"),
    ])
    losses = load().lost_events(rows, PAIRS, DELAY, STOP)
    assert losses == [("a", "x", 10e-9, 10.2e-9)]


def test_an_output_of_the_wrong_sign_is_a_loss(tmp_path):
    rows = table(tmp_path / "t.txt", [
        (0.0, "1010"),
        (10e-9, "0010"),
        (10.1e-9, "0011"),
    ])
    losses = load().lost_events(rows, PAIRS, DELAY, STOP)
    assert [loss[:3] for loss in losses] == [("a", "x", 10e-9), ("b", "y", 10.1e-9)]


def test_an_unknown_input_holds_its_last_value(tmp_path):
    rows = table(tmp_path / "t.txt", [
        (0.0, "1010"),
        (5e-9, "UU10"),
        (10e-9, "1U10"),
        (12e-9, "U110"),
        (12.1e-9, "U111"),
    ])
    assert load().lost_events(rows, PAIRS, DELAY, STOP) == []


def test_a_stop_before_the_last_event_fails(tmp_path):
    rows = table(tmp_path / "t.txt", [(0.0, "0000"), (30e-9, "1010")])
    with pytest.raises(MeasureError):
        load().lost_events(rows, PAIRS, DELAY, STOP)


def test_a_garbled_or_missing_table_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("Time or Step\n0.000000000e+00    0s    2s    0s    0s\n")
    with pytest.raises(MeasureError):
        read_eprint(path, ["a", "b", "x", "y"])
    with pytest.raises(MeasureError):
        read_eprint(tmp_path / "none.txt", ["a", "b", "x", "y"])


def test_deck_settings_read_delay_and_stop():
    module = load()
    delay, stop = module.deck_settings((ROOT / "benches" / "cosim_loss" / "cosim_loss.sp").read_text())
    assert delay == pytest.approx(0.1e-9)
    assert stop == pytest.approx(20e-9)
    assert module.spice_number("104p") == pytest.approx(104e-12)
    with pytest.raises(MeasureError):
        module.spice_number("ten")
    with pytest.raises(MeasureError):
        module.deck_settings("no deck here\n.end\n")
