"""Behavioural model: DWA, conversion and spectrum."""

import numpy as np
import pytest

from nowel_tally import model

FAST = model.CYCLES["fast"]
PRECISE = model.CYCLES["precise"]

# Ten fixed mismatch draws, one for each named seed
MISMATCH_SEEDS = [model.MISMATCH_SEED + index for index in range(10)]


def selected_units(mask):
    return [unit for unit in range(model.UNITS) if mask >> unit & 1]


def test_constant_code_two_advances_two_units_and_wraps():
    masks = model.dwa_masks([2] * 8)
    print("selected units:", [selected_units(mask) for mask in masks])
    expected = [[0, 1], [2, 3], [4, 5], [0, 6], [1, 2], [3, 4], [5, 6], [0, 1]]
    assert [selected_units(mask) for mask in masks] == expected


def test_dwa_uses_every_unit_equally_over_seven_cycles():
    for count in range(1, 7):
        masks = model.dwa_masks([count] * 7)
        uses = [sum(mask >> unit & 1 for mask in masks) for unit in range(model.UNITS)]
        assert uses == [count] * model.UNITS


def test_weights_and_full_codes():
    assert model.weight_sum(FAST) == 45760
    assert model.result([7] * PRECISE, PRECISE) == 19_803_392
    assert model.result([7] * FAST, FAST) == 320_320
    first_higher = [4] + [3] * (FAST - 1)
    assert model.result(first_higher, FAST) - model.result([3] * FAST, FAST) == 2080
    first_higher = [4] + [3] * (PRECISE - 1)
    assert model.result(first_higher, PRECISE) - model.result([3] * PRECISE, PRECISE) == 32896


def test_result_refuses_a_wrong_count():
    with pytest.raises(ValueError):
        model.result([3] * 63, FAST)


@pytest.mark.parametrize("vin", [-0.95, -0.8, -0.41, 0.0, 0.123, 0.5, 0.8, 0.95])
def test_ideal_model_error_is_its_residue(vin):
    """An ideal conversion misses the input by exactly the second integrator's summed residue."""
    code, counts = model.convert_dc(model.Parameters(), vin, FAST)

    # integrate the loop again from the counts alone
    levels = (2 * counts - model.UNITS) / model.UNITS
    x1 = 0.0
    x2 = 0.0
    residue = 0.0
    for level in levels:
        x1, x2 = x1 + model.B1 * (vin - level), x2 + model.B2 * x1
        residue += x2
    residue += x2 + model.B2 * x1
    expected = -(model.UNITS / 2) * residue / (model.B1 * model.B2)
    error = code - model.ideal_code(vin, FAST)
    print(f"{vin:+.3f} V: code error {error:+.1f}, residue {expected:+.1f}")
    assert error == pytest.approx(expected, abs=1e-6)
    assert abs(error) / model.full_scale_code(FAST) < 1e-4


def test_ideal_model_follows_a_small_step():
    low, _ = model.convert_dc(model.Parameters(), 0.100, PRECISE)
    high, _ = model.convert_dc(model.Parameters(), 0.101, PRECISE)
    step_v = model.code_to_voltage(high, PRECISE) - model.code_to_voltage(low, PRECISE)
    assert step_v == pytest.approx(0.001, abs=2e-5)


def test_input_gain_and_offset_move_the_code_their_own_way():
    gain = model.Parameters(input_gain=1.002)
    offset = model.Parameters(offset_v=1e-3)
    base = model.code_to_voltage(model.convert_dc(model.Parameters(), 0.8, PRECISE)[0], PRECISE)
    assert model.code_to_voltage(model.convert_dc(gain, 0.8, PRECISE)[0], PRECISE) - base == pytest.approx(
        0.0016, abs=5e-5)
    assert model.code_to_voltage(model.convert_dc(gain, -0.8, PRECISE)[0], PRECISE) - model.code_to_voltage(
        model.convert_dc(model.Parameters(), -0.8, PRECISE)[0], PRECISE) == pytest.approx(-0.0016, abs=5e-5)
    assert model.code_to_voltage(model.convert_dc(offset, 0.3, PRECISE)[0], PRECISE) - model.code_to_voltage(
        model.convert_dc(model.Parameters(), 0.3, PRECISE)[0], PRECISE) == pytest.approx(0.001, abs=5e-5)


def test_sndr_of_a_known_record():
    samples = np.arange(1024)
    sine = np.sin(2 * np.pi * 17 * samples / 1024)
    error = 1e-3 * np.sin(2 * np.pi * 51 * samples / 1024)
    # a tone 60 dB below the sine
    assert model.sndr_db(sine + error, 17) == pytest.approx(60.0, abs=0.01)
    with pytest.raises(ValueError):
        model.sndr_db(sine, 600)
    with pytest.raises(ValueError):
        model.sndr_db(np.zeros(1024), 17)


def test_dwa_recovers_twelve_db_with_three_percent_mismatch():
    gains = []
    for seed in MISMATCH_SEEDS:
        params = model.Parameters(units=model.unit_mismatch(0.03, seed))
        with_dwa = model.sndr_db(model.sine_record(params, "precise", conversions=256, periods=7), 7)
        without = model.sndr_db(model.sine_record(params, "precise", conversions=256, periods=7, dwa=False), 7)
        print(f"seed {seed}: {with_dwa:.1f} dB with DWA, {without:.1f} dB without")
        gains.append(with_dwa - without)
    print(f"median gain {np.median(gains):.1f} dB")
    assert np.median(gains) >= 12


def expected_spectrum(units, amplitude, periods, conversions):
    """Spectrum of a sine through the DAC's piecewise-linear map, found without the loop.

    A converter whose DAC levels are L_m settles each input between two of
    them and reports the same fraction between the ideal levels, so its
    transfer is the map from actual to ideal levels.
    """
    units = np.asarray(units)
    actual = np.array([(units[:m].sum() - units[m:].sum()) / model.UNITS for m in range(model.UNITS + 1)])
    ideal = (2 * np.arange(model.UNITS + 1) - model.UNITS) / model.UNITS
    phase = 2 * np.pi * periods * (np.arange(conversions) + 0.5) / conversions
    output = np.interp(amplitude * np.sin(phase), actual, ideal)
    return np.abs(np.fft.rfft(output)) / conversions


def test_one_large_unit_gives_the_expected_tones_without_dwa():
    units = np.full(model.UNITS, 1.0)
    units[0] = 1.01
    units /= units.mean()
    params = model.Parameters(units=tuple(units))
    record = model.sine_record(params, "precise", amplitude_v=0.9, periods=5, conversions=256, dwa=False)
    measured = np.abs(np.fft.rfft(record)) / record.size
    expected = expected_spectrum(units, 0.9, 5, 256)
    ideal = model.sine_record(model.Parameters(), "precise", amplitude_v=0.9, periods=5, conversions=256,
                              dwa=False)
    ideal_spectrum = np.abs(np.fft.rfft(ideal)) / ideal.size
    for harmonic in (2, 3):
        bin_ = harmonic * 5
        level = 20 * np.log10(measured[bin_] / measured[5])
        known = 20 * np.log10(expected[bin_] / expected[5])
        clean = 20 * np.log10(ideal_spectrum[bin_] / ideal_spectrum[5])
        print(f"harmonic {harmonic}: {level:.1f} dBc, expected {known:.1f} dBc, equal units {clean:.1f} dBc")
        assert level == pytest.approx(known, abs=1.5)
        assert clean < known - 20

    # the same unit under DWA leaves no such tone
    shaped = model.sine_record(params, "precise", amplitude_v=0.9, periods=5, conversions=256)
    shaped_spectrum = np.abs(np.fft.rfft(shaped)) / shaped.size
    assert 20 * np.log10(shaped_spectrum[10] / shaped_spectrum[5]) < known - 20


def test_modulator_refuses_wrong_sizes():
    with pytest.raises(ValueError):
        model.Modulator(model.Parameters(units=(1.0,) * 6))
    with pytest.raises(ValueError):
        model.Modulator(model.Parameters(thresholds=(0.0,) * 8))


def test_sine_frequency_follows_the_conversion_rate():
    assert model.sine_frequency_hz("fast") == pytest.approx(17 * 6.144e6 / (66 * 1024))
    assert model.sine_frequency_hz("precise") == pytest.approx(17 * 6.144e6 / (258 * 1024))
