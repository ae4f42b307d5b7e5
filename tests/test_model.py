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


def held_code_masks(count, cycles):
    """The masks that the loop's own pointer selects while every strobe gives count units."""
    far = 1e9
    thresholds = tuple([-far] * count + [far] * (model.UNITS - count))
    modulator = model.Modulator(model.Parameters(thresholds=thresholds))
    counts = modulator.convert(np.zeros(cycles))
    assert list(counts) == [count] * cycles
    return modulator.masks


def test_constant_code_two_advances_two_units_and_wraps():
    masks = held_code_masks(2, 8)
    print("selected units:", [selected_units(mask) for mask in masks])
    expected = [[0, 1], [2, 3], [4, 5], [0, 6], [1, 2], [3, 4], [5, 6], [0, 1]]
    assert [selected_units(mask) for mask in masks] == expected


def test_dwa_uses_every_unit_equally_over_seven_cycles():
    for count in range(1, 7):
        masks = held_code_masks(count, 7)
        uses = [sum(mask >> unit & 1 for mask in masks) for unit in range(model.UNITS)]
        print(f"code {count}: uses {uses}")
        assert uses == [count] * model.UNITS


def test_dwa_pointer_restarts_at_unit_zero_each_conversion():
    far = 1e9
    modulator = model.Modulator(model.Parameters(thresholds=(-far, -far, -far, far, far, far, far)))
    modulator.convert(np.zeros(5))
    modulator.convert(np.zeros(5))
    assert selected_units(modulator.masks[0]) == [0, 1, 2]


def test_open_loop_selects_follow_the_loop():
    modulator = model.Modulator(model.Parameters())
    counts = modulator.convert(np.full(FAST, 0.37))
    assert model.dwa_masks(counts) == modulator.masks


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


def test_offset2_moves_the_code_by_its_share():
    """A constant step o2 of x2 in every cycle adds o2 N^2 / 2 to the double sum, 3 o2 / (b1 b2 N) at the input."""
    base = model.convert_dc(model.Parameters(), 0.2, PRECISE)[0]
    shifted = model.convert_dc(model.Parameters(offset2_v=0.01), 0.2, PRECISE)[0]
    reversed_ = model.convert_dc(model.Parameters(offset2_v=-0.01), 0.2, PRECISE)[0]
    step = model.code_to_voltage(shifted, PRECISE) - model.code_to_voltage(base, PRECISE)
    back = model.code_to_voltage(reversed_, PRECISE) - model.code_to_voltage(base, PRECISE)
    print(f"offset2 of +-10 mV moves the result by {1e6 * step:+.1f} and {1e6 * back:+.1f} uV")
    expected = 3 * 0.01 / (model.B1 * model.B2 * PRECISE)
    assert step == pytest.approx(expected, rel=0.1)
    assert back == pytest.approx(-expected, rel=0.1)


# Noise through the loop

def input_weights(cycles):
    """Weight of the input of each integration cycle in the result, from the accumulators alone."""
    weights = model.weights(cycles).astype(float)
    return weights / weights.sum()


def back_to_back(params, conversions, mode="precise", seed=model.NOISE_SEED):
    cycles = model.CYCLES[mode]
    modulator = model.Modulator(params, seed=seed)
    return np.array([model.code_to_voltage(model.result(modulator.convert(np.zeros(cycles)), cycles), cycles)
                     for _ in range(conversions)])


def test_white_noise_gives_its_known_spread():
    sigma = 1e-3
    expected = sigma * np.sqrt(np.sum(input_weights(PRECISE) ** 2))
    for scale in (1.0, 2.0):
        volts = back_to_back(model.Parameters(int1_noise_v=scale * sigma), 600)
        spread = np.std(volts, ddof=1)
        print(f"white {1e3 * scale * sigma:.1f} mV per sample: spread {1e6 * spread:.1f} uV, "
              f"expected {1e6 * scale * expected:.1f} uV")
        assert spread == pytest.approx(scale * expected, rel=0.08)


def flicker_spread(density_1khz, cycles=PRECISE):
    """Conversion-to-conversion rms of a pure 1/f source, by integrating its density.

    Each result weights the input of its cycles as the accumulators do, and
    the next result takes the same weights one frame later, so the difference
    of two results is the 1/f density through H(f) (1 - exp(-j w T_frame)).
    """
    frame = cycles + model.RESET_CYCLES
    frequency = np.logspace(0, np.log10(model.CLOCK_HZ / 2), 40000)
    times = (model.RESET_CYCLES + np.arange(cycles)) / model.CLOCK_HZ
    response = np.abs(np.exp(-2j * np.pi * np.outer(frequency, times)) @ input_weights(cycles)) ** 2
    difference = 2 - 2 * np.cos(2 * np.pi * frequency * frame / model.CLOCK_HZ)
    integrand = density_1khz * 1e3 / frequency * response * difference
    return np.sqrt(np.trapezoid(integrand, frequency))


def test_flicker_noise_gives_its_known_conversion_to_conversion_spread():
    density = (20e-6) ** 2
    spectrum_hz = (1.0, model.CLOCK_HZ / 2)
    expected = flicker_spread(density)
    spreads = []
    for scale in (1.0, 4.0):
        params = model.Parameters(int1_spectrum_hz=spectrum_hz,
                                  int1_spectrum_v2_hz=tuple(scale * density * 1e3 / f for f in spectrum_hz))
        volts = back_to_back(params, 1000)
        spread = np.std(np.diff(volts), ddof=1)
        spreads.append(spread)
        print(f"1/f of {1e6 * np.sqrt(scale * density):.0f} uV/rtHz at 1 kHz: conversion to conversion "
              f"{1e6 * spread:.1f} uV, expected {1e6 * np.sqrt(scale) * expected:.1f} uV")
        assert spread == pytest.approx(np.sqrt(scale) * expected, rel=0.1)

    assert spreads[1] == pytest.approx(2 * spreads[0], rel=0.1)


def test_flicker_sequence_holds_the_density_below_half_the_clock():
    coefficient = 1e-10
    spectrum_hz = (10.0, 1e6)
    cycles = 1 << 16
    rng = np.random.default_rng(3)
    variances = [model.coloured_noise(spectrum_hz, (coefficient / 10, coefficient / 1e6), cycles, rng).var()
                 for _ in range(8)]
    expected = coefficient * np.log(1e6 / (model.CLOCK_HZ / cycles))
    print(f"variance {np.mean(variances):.4g} V^2, 1/f integral {expected:.4g} V^2")
    assert np.mean(variances) == pytest.approx(expected, rel=0.15)


@pytest.mark.parametrize("spectrum_hz, density", [((1.0,), (1e-12,)), ((10.0, 1.0), (1e-12, 1e-11)),
                                                  ((1.0, 10.0), (1e-12, -1e-13)), ((1.0, 10.0), (1e-12,))])
def test_a_garbled_spectrum_is_refused(spectrum_hz, density):
    with pytest.raises(ValueError):
        model.spectrum_density(np.array([5.0]), spectrum_hz, density)
