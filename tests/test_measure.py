"""Measurement functions against signals with known answers."""

import math

import numpy as np
import pytest

from nowel_tally import measure
from nowel_tally.measure import MeasureError, crossings


def two_pole_loop(freq, dc_gain=1e4, pole1=1e4, pole2=1e8):
    return dc_gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))


FREQ = np.logspace(2, 11, 2000)


def test_phase_margin_two_pole():
    # unity at x = f / pole2 with x^2 (1 + x^2) = 1, so x = 0.786 and PM = 90 - atan(0.786)
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    expected = 90.0 - math.degrees(math.atan(x))
    assert measure.phase_margin(FREQ, two_pole_loop(FREQ)) == pytest.approx(expected, abs=0.2)
    assert measure.unity_frequency(FREQ, two_pole_loop(FREQ)) == pytest.approx(x * 1e8, rel=0.01)


def test_phase_margin_moves_with_gain():
    # twice the gain pushes the crossing towards the second pole
    assert measure.phase_margin(FREQ, two_pole_loop(FREQ, dc_gain=2e4)) < 45.0


def test_phase_margin_sign_matters():
    # a positive-feedback loop has its low-frequency phase at 180 degrees
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, -two_pole_loop(FREQ))


def test_phase_margin_rejects_bad_input():
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ, two_pole_loop(FREQ, dc_gain=0.5))
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ[:10], two_pole_loop(FREQ))
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQ[::-1], two_pole_loop(FREQ[::-1]))


def full_turn(freq, low=10.0, high=1e4):
    # phase that rises by 360 degrees between low and high, at unchanged magnitude
    share = np.clip(np.log10(freq / low) / np.log10(high / low), 0.0, 1.0)
    return np.exp(2j * np.pi * share)


def test_phase_margin_rejects_a_full_turn_below_unity():
    freq = np.logspace(0, 11, 3000)
    plain = measure.phase_margin(freq, two_pole_loop(freq))
    assert 0 < plain < 180
    with pytest.raises(MeasureError, match="outside 0 to 180"):
        measure.phase_margin(freq, two_pole_loop(freq) * full_turn(freq))
    with pytest.raises(MeasureError, match="outside 0 to 180"):
        measure.phase_margin(freq, two_pole_loop(freq) * np.conj(full_turn(freq)))


def test_phase_margin_rejects_an_unstable_loop():
    # two poles at 1 MHz behind a gain of 1e4 put the crossing 65 degrees past -180
    loop = two_pole_loop(FREQ, pole2=1e6) / (1 + 1j * FREQ / 1e6)
    with pytest.raises(MeasureError, match="outside 0 to 180"):
        measure.phase_margin(FREQ, loop)

    # the same loop at a hundredth of the gain keeps 22 degrees
    assert measure.phase_margin(FREQ, loop / 100) == pytest.approx(22.2, abs=0.5)


def test_settling_time_first_order():
    tau = 5e-9
    time = np.linspace(0, 200e-9, 20001)
    start = 10e-9
    value = np.where(time < start, 0.0, 0.5 * (1 - np.exp(-(time - start) / tau)))
    expected = tau * math.log(0.5 / 100e-6)
    assert measure.settling_time(time, value, start, 100e-6) == pytest.approx(expected, rel=0.01)

    # the same step downwards
    assert measure.settling_time(time, -value, start, 100e-6) == pytest.approx(expected, rel=0.01)

    # a band twice as wide settles ln 2 time constants sooner
    wide = measure.settling_time(time, value, start, 200e-6)
    assert expected - wide == pytest.approx(tau * math.log(2), rel=0.02)


def test_settling_time_rejects_bad_input():
    time = np.linspace(0, 1e-6, 100)
    ramp = time * 1e6
    with pytest.raises(MeasureError):
        measure.settling_time(time, ramp, 0.0, 1e-6, final=2.0)
    with pytest.raises(MeasureError):
        measure.settling_time(time, ramp, 2e-6, 1e-3)
    with pytest.raises(MeasureError):
        measure.settling_time(time, ramp[:5], 0.0, 1e-3)


def test_lowest_picks_the_lowest_in_either_order():
    assert measure.lowest({"phi1": 61.0, "phi2": 57.0}) == ("phi2", 57.0)
    assert measure.lowest({"phi2": 57.0, "phi1": 61.0}) == ("phi2", 57.0)
    with pytest.raises(MeasureError):
        measure.lowest({})
    with pytest.raises(MeasureError):
        measure.lowest({"phi1": float("nan")})


def test_code_to_voltage_known_points():
    total = 64 * 65 * 66 // 6
    assert total == 45760
    assert measure.code_to_voltage(0, 64) == pytest.approx(-1.0)
    assert measure.code_to_voltage(7 * total, 64) == pytest.approx(1.0)
    assert measure.code_to_voltage(round(3.5 * total), 64) == pytest.approx(0.0)
    assert measure.code_to_voltage(224224, 64) == pytest.approx(0.4, abs=1e-9)
    assert measure.ideal_code(0.4, 64) == pytest.approx(224224)
    assert 7 * measure.weight_sum(256) == 19_803_392


def test_code_to_voltage_rejects_bad_codes():
    with pytest.raises(MeasureError):
        measure.code_to_voltage(-1, 64)
    with pytest.raises(MeasureError):
        measure.code_to_voltage(7 * 45760 + 1, 64)


def codes_for(voltages, cycles=64):
    return [round(measure.ideal_code(v, cycles)) for v in voltages]


def test_code_error_worst_in_either_order():
    inputs = [-0.8, 0.0, 0.8]
    errors = [0.001, -0.003, 0.002]
    codes = codes_for([v + e for v, e in zip(inputs, errors)])
    lsb_pct = 100 * 2 / (7 * 45760) / 2
    assert measure.code_error_pct(inputs, codes, 64) == pytest.approx(0.15, abs=lsb_pct)
    assert measure.code_error_pct(inputs[::-1], codes[::-1], 64) == pytest.approx(0.15, abs=lsb_pct)


def test_residual_of_a_bent_line():
    inputs = [-0.8, 0.0, 0.8]

    # gain and offset errors alone leave no residual
    straight = codes_for([1.01 * v + 0.005 for v in inputs])
    assert measure.residual_pct(inputs, straight, 64) < 1e-3

    # a middle point 3 mV high leaves 2 mV at the middle
    bent = codes_for([-0.8, 0.003, 0.8])
    assert measure.residual_pct(inputs, bent, 64) == pytest.approx(0.1, abs=0.002)
    assert measure.residual_pct(inputs[::-1], bent[::-1], 64) == pytest.approx(0.1, abs=0.002)


def test_code_figures_reject_bad_input():
    with pytest.raises(MeasureError):
        measure.residual_pct([0.0, 0.1], codes_for([0.0, 0.1]), 64)
    with pytest.raises(MeasureError):
        measure.code_error_pct([0.0, 0.0], codes_for([0.0, 0.0]), 64)
    with pytest.raises(MeasureError):
        measure.code_error_pct([0.0], [], 64)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 1.0\n 1e-9 2.5\n")
    data = measure.read_wrdata(good, columns=2)
    assert data.shape == (2, 2)
    assert data[1][1] == 2.5

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 1.0\n 1e-9 abc\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(garbled)
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt")
    with pytest.raises(MeasureError):
        measure.read_wrdata(good, columns=3)


def test_crossings_interpolate_each_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert list(crossings(time, value, 1.0, rising=True)) == pytest.approx([0.5, 2.5])
    assert list(crossings(time, value, 1.0, rising=False)) == pytest.approx([1.5, 3.5])
    assert crossings(time, value, 3.0, rising=True).size == 0
