"""Input range of the converter from the behavioural model."""

import dataclasses

import numpy as np

from nowel_tally import model

# Differential output swing of each OTA, 0.5 V per side at VDDA 3.0 V
SWING_V = 1.0

FULL_SCALE_V = 2.0
DC_STEP_V = 0.002
DC_SPAN_V = 1.5
SINE_STEP_V = 0.005
SINE_SPAN_V = (0.7, 1.1)
SINE_PERIODS = 17
SINE_CONVERSIONS = 128
LEVELS_DBFS = (-60, -50, -40, -30, -20, -10, -6, -3, -2, -1, -0.5, 0, 0.5, 1)
LEVEL_CONVERSIONS = 512


def dc_sweep(params, mode, inputs):
    """Code and integrator peaks of one conversion of each DC input, without noise or mismatch."""
    quiet = dataclasses.replace(params, **{name: getattr(model.Parameters(), name) for name in model.NOISE_FIELDS})
    cycles = model.CYCLES[mode]
    codes = []
    peaks = []
    for vin in inputs:
        modulator = model.Modulator(quiet)
        codes.append(model.result(modulator.convert(np.full(cycles, float(vin))), cycles))
        peaks.append(max(modulator.peak_x1, modulator.peak_x2))
    return np.array(codes), np.array(peaks)


def bounded_extent(inputs, peaks, swing_v=None):
    """The last input of a sweep outward from 0 V before the first whose peak leaves the swing."""
    swing_v = SWING_V if swing_v is None else swing_v
    inputs = np.asarray(inputs, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if inputs.size < 2 or inputs.shape != peaks.shape or inputs[0] != 0:
        raise ValueError("a sweep starts at 0 V and has a peak for every input")
    outside = np.nonzero(peaks > swing_v)[0]
    if outside.size == 0:
        raise ValueError(f"the integrators stay within {swing_v} V up to {inputs[-1]:+.3f} V, the sweep is too short")
    if outside[0] == 0:
        raise ValueError("the integrators leave their swing at 0 V")
    return float(inputs[outside[0] - 1])


def monotonic(codes, rising=True):
    """Whether codes never step back, so an overrange input saturates instead of folding back."""
    steps = np.diff(np.asarray(codes))
    return bool(np.all(steps >= 0) if rising else np.all(steps <= 0))


def dc_range(params, mode):
    """Largest DC inputs below and above 0 V whose conversion keeps both integrators within their swing.

    Returns (negative, positive, monotonic): the two limits in volts and
    whether the code is monotonic and saturates over the whole sweep, out to
    DC_SPAN_V either way.
    """
    limits = []
    ordered = True
    for sign in (-1, 1):
        inputs = sign * np.arange(0.0, DC_SPAN_V + DC_STEP_V / 2, DC_STEP_V)
        codes, peaks = dc_sweep(params, mode, inputs)
        limits.append(sign * bounded_extent(np.abs(inputs), peaks))
        ordered = ordered and monotonic(codes, rising=sign > 0)
    return limits[0], limits[1], ordered


def sine_peak(params, mode, amplitude_v, conversions=SINE_CONVERSIONS, dwa=True):
    modulator = model.Modulator(params, dwa)
    model.sine_record(params, mode, amplitude_v, SINE_PERIODS, conversions, dwa, modulator=modulator)
    return max(modulator.peak_x1, modulator.peak_x2)


def sine_range(params, mode, conversions=SINE_CONVERSIONS):
    """Largest sine amplitude, on a grid of SINE_STEP_V, whose record keeps both integrators within their swing."""
    amplitudes = np.arange(SINE_SPAN_V[0], SINE_SPAN_V[1] + SINE_STEP_V / 2, SINE_STEP_V)
    largest = None
    for amplitude in amplitudes:
        if sine_peak(params, mode, amplitude, conversions) > SWING_V:
            break
        largest = float(amplitude)
    else:
        raise ValueError(f"every sine up to {amplitudes[-1]:.3f} V stays within the swing, the search is too short")
    if largest is None:
        raise ValueError(f"a sine of {amplitudes[0]:.3f} V already leaves the swing")
    return largest


def input_range(params):
    """The stated input range: the DC limits and largest sine amplitude, the worse of fast and precise."""
    negative, positive, ordered = zip(*(dc_range(params, mode) for mode in model.CYCLES))
    sine = min(sine_range(params, mode) for mode in model.CYCLES)
    return {"dc_negative_v": max(negative), "dc_positive_v": min(positive), "monotonic": all(ordered),
            "sine_amplitude_v": sine}


def sndr_against_level(params, mode, levels_dbfs=LEVELS_DBFS, conversions=LEVEL_CONVERSIONS):
    """SNDR of a sine at each level, 0 dBFS being a 1 V amplitude, with DWA."""
    return [model.sndr_db(model.sine_record(params, mode, (FULL_SCALE_V / 2) * 10 ** (level / 20), SINE_PERIODS,
                                            conversions, dwa=True), SINE_PERIODS)
            for level in levels_dbfs]
