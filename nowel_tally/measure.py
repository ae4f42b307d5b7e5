"""Measurements on bench data."""

import math
from pathlib import Path

import numpy as np

FULL_SCALE_V = 2.0
STEPS = 7


class MeasureError(ValueError):
    """A figure could not be taken from the data given."""


def read_wrdata(path, columns=None):
    """Read an ngspice wrdata file into a float array of columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number row: {line.strip()!r}") from error
    if not rows:
        raise MeasureError(f"{path}: no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows of unequal length")
    if columns is not None and width != columns:
        raise MeasureError(f"{path}: {width} columns, expected {columns}")
    data = np.array(rows).T
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return data


def phase_margin(freq, loop_gain):
    """Phase margin in degrees at the first unity crossing of the loop gain.

    loop_gain is the complex return ratio L, with the closed loop going as
    1/(1 + L), so a stable loop has L near -180 degrees only below unity.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.size < 2 or freq.size != loop_gain.size:
        raise MeasureError("phase_margin needs equal frequency and gain arrays")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to unity")
    index = below[0]

    # interpolate in log frequency and log magnitude
    log_f = np.log10(freq[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    phase = np.unwrap(np.angle(loop_gain[:index + 1]))

    # a negative feedback loop starts near 0 degrees
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    if abs(phase[0]) > np.pi / 2:
        raise MeasureError("loop gain starts near 180 degrees: the loop is not negative feedback")
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    margin = 180.0 + math.degrees(crossing_phase)

    # a margin outside 0 to 180 degrees means the phase turned a full circle below unity
    if not 0.0 <= margin <= 180.0:
        raise MeasureError(f"phase margin {margin:.1f} deg lies outside 0 to 180 deg")
    return margin


def unity_frequency(freq, loop_gain):
    """Frequency of the first unity crossing of |L|, log interpolated."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(loop_gain, dtype=complex))
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("no unity crossing inside the sweep")
    index = below[0]
    log_f = np.log10(freq[index - 1:index + 1])
    log_m = np.log10(magnitude[index - 1:index + 1])
    fraction = log_m[0] / (log_m[0] - log_m[1])
    return 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))


def settling_time(time, value, start, band, final=None):
    """Time after start from which value stays within band of its final value.

    The final value is the last sample unless given.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise MeasureError("settling_time needs equal time and value arrays")
    if band <= 0:
        raise MeasureError("band must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError("start lies outside the record")
    if final is None:
        final = value[-1]
    window = time >= start
    outside = np.nonzero(np.abs(value[window] - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    times = time[window]
    values = value[window]
    if last == times.size - 1:
        raise MeasureError("value has not settled by the end of the record")

    # interpolate the band crossing
    error_out = abs(values[last] - final)
    error_in = abs(values[last + 1] - final)
    fraction = (error_out - band) / (error_out - error_in) if error_out != error_in else 0.0
    return times[last] + fraction * (times[last + 1] - times[last]) - start


def crossings(time, value, level, rising):
    """Interpolated times where value crosses level in one direction."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def lowest(figures):
    """The lowest of named figures, as (name, value); all must be finite."""
    figures = dict(figures)
    if not figures:
        raise MeasureError("no figures to compare")
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite figure")
    name = min(figures, key=figures.get)
    return name, figures[name]


def weight_sum(cycles):
    """Sum of the decimator's weights, N(N+1)(N+2)/6."""
    return cycles * (cycles + 1) * (cycles + 2) // 6


def code_to_voltage(code, cycles):
    """Differential input voltage that an ideal converter maps to code."""
    if cycles < 1:
        raise MeasureError("cycles must be positive")
    total = weight_sum(cycles)
    if not 0 <= code <= STEPS * total:
        raise MeasureError(f"code {code} outside 0..{STEPS * total}")
    return (code / total - STEPS / 2) / (STEPS / 2)


def ideal_code(voltage, cycles):
    """Ideal (unrounded) code for a differential input voltage."""
    return (STEPS / 2) * (1 + voltage) * weight_sum(cycles)


def code_error_pct(inputs, codes, cycles):
    """Worst distance of the decoded codes from their inputs, in % of full scale."""
    inputs, codes = _paired(inputs, codes)
    errors = [abs(code_to_voltage(code, cycles) - vin) for vin, code in zip(inputs, codes)]
    return 100.0 * max(errors) / FULL_SCALE_V


def residual_pct(inputs, codes, cycles):
    """Worst residual of the decoded codes from their best-fit line, in % of full scale."""
    inputs, codes = _paired(inputs, codes)
    if len(inputs) < 3:
        raise MeasureError("a best-fit residual needs three points or more")
    decoded = np.array([code_to_voltage(code, cycles) for code in codes])
    slope, offset = np.polyfit(inputs, decoded, 1)
    residual = decoded - (slope * np.asarray(inputs) + offset)
    return 100.0 * float(np.max(np.abs(residual))) / FULL_SCALE_V


def _paired(inputs, codes):
    inputs = [float(v) for v in inputs]
    codes = [int(c) for c in codes]
    if not inputs or len(inputs) != len(codes):
        raise MeasureError("inputs and codes must pair up")
    if len(set(inputs)) != len(inputs):
        raise MeasureError("inputs must differ")
    return inputs, codes
