"""Behavioural model of the converter."""

from dataclasses import dataclass

import numpy as np

UNITS = 7
B1 = 0.5
B2 = 1.0
# Adder weights of x1 and x2 against the input, 2/b1 and 1/(b1 b2) by design
ADDER_X1 = 2 / B1
ADDER_X2 = 1 / (B1 * B2)
CLOCK_HZ = 6.144e6
RESET_CYCLES = 2
CYCLES = {"fast": 64, "precise": 256}
IDEAL_THRESHOLDS = tuple((2 * level - UNITS - 1) / UNITS for level in range(1, UNITS + 1))
# The differential adder sum that moves the code by one, in volts
QUANTIZER_STEP_V = 0.031

# Seeds of the random terms, named by what they draw
NOISE_SEED = 1001
MISMATCH_SEED = 2002


@dataclass(frozen=True)
class Parameters:
    """Loop parameters, in units of the reference (VREFP - VREFN = 1 V) unless named in volts."""

    b1: float = B1
    b2: float = B2
    input_gain: float = 1.0
    offset_v: float = 0.0
    leak1: float = 1.0
    leak2: float = 1.0
    adder_gain: float = 1.0
    adder_x1: float = ADDER_X1
    adder_x2: float = ADDER_X2
    thresholds: tuple = IDEAL_THRESHOLDS
    units: tuple = (1.0,) * UNITS
    int1_noise_v: float = 0.0
    comparator_noise_v: float = 0.0
    quantizer_step_v: float = QUANTIZER_STEP_V


def weights(cycles):
    """Weight of the count of integration cycle k in the three-stage accumulator."""
    k = np.arange(cycles)
    return (cycles - k) * (cycles - k + 1) // 2


def weight_sum(cycles):
    return cycles * (cycles + 1) * (cycles + 2) // 6


def full_scale_code(cycles):
    return UNITS * weight_sum(cycles)


def ideal_code(vin, cycles):
    """Code of a DC input in volts with every block ideal, before rounding."""
    return (UNITS / 2) * (1 + vin) * weight_sum(cycles)


def code_to_voltage(code, cycles):
    return 2 * code / full_scale_code(cycles) - 1


def result(counts, cycles):
    """The logic's result for the counts of one conversion's integration cycles."""
    counts = np.asarray(counts, dtype=np.int64)
    if counts.shape != (cycles,):
        raise ValueError(f"{counts.size} counts for a conversion of {cycles} cycles")
    return int(np.dot(weights(cycles), counts))


def rotate(count, pointer):
    """Select mask of count units starting at the pointer, wrapping modulo 7."""
    mask = 0
    for step in range(count):
        mask |= 1 << ((pointer + step) % UNITS)
    return mask


def dwa_masks(counts):
    """Select masks of one conversion, the pointer starting at unit 0."""
    pointer = 0
    masks = []
    for count in counts:
        masks.append(rotate(int(count), pointer))
        pointer = (pointer + int(count)) % UNITS
    return masks


def unit_mismatch(sigma, seed=MISMATCH_SEED):
    """Unit values with a relative sigma, normalised to a mean of 1."""
    draw = 1 + sigma * np.random.default_rng(seed).standard_normal(UNITS)
    return tuple(draw / draw.mean())


class Modulator:
    """The loop of the architecture, one clock cycle at a time.

        x1[n+1] = leak1 x1[n] + b1 (g c u[n] + offset - d[n] + e1[n])
        x2[n+1] = leak2 x2[n] + b2 x1[n]
        y[n]    = adder_gain (u[n-1] + a1 x1[n] + a2 x2[n]) + e2[n]
        d[n]    = sum of +-unit / 7 over the units, + where selected

    c is the mean unit, g the input's gain against the reference, u the
    input and d the DAC level in units of the reference. b1 and b2 are the
    integrators' effective gains a step, so they hold each step's settling
    error, and the leaks hold the OTAs' finite gain. e1 is the first
    integrator's noise referred to the input and e2 the comparator noise
    referred to the adder sum. The adder weights a1 and a2 are its
    capacitor ratios against the input, 2/b1 and 1/(b1 b2) by design, and
    the thresholds are the ladder's taps over the adder's scale.
    """

    def __init__(self, params=None, dwa=True, seed=NOISE_SEED):
        self.params = params or Parameters()
        self.dwa = dwa
        self.rng = np.random.default_rng(seed)
        p = self.params
        self.units = np.asarray(p.units, dtype=float)
        if self.units.shape != (UNITS,):
            raise ValueError("seven unit values are needed")
        self.thresholds = np.asarray(p.thresholds, dtype=float)
        if self.thresholds.shape != (UNITS,):
            raise ValueError("seven thresholds are needed")
        self.comparator_sigma = p.comparator_noise_v * (2 / UNITS) / p.quantizer_step_v
        self.levels = np.array([[1.0 if mask >> unit & 1 else -1.0 for unit in range(UNITS)]
                                for mask in range(1 << UNITS)]) @ self.units / UNITS

    def convert(self, inputs):
        """Counts of one conversion for the inputs (V) of its integration cycles."""
        p = self.params
        inputs = np.asarray(inputs, dtype=float)
        cycles = inputs.size
        x1 = 0.0
        x2 = 0.0
        mean_unit = self.units.mean()
        noise1 = p.int1_noise_v * self.rng.standard_normal(cycles) if p.int1_noise_v else np.zeros(cycles)
        noise2 = self.comparator_sigma * self.rng.standard_normal(cycles) if self.comparator_sigma else np.zeros(cycles)
        counts = np.empty(cycles, dtype=np.int64)
        pointer = 0
        previous = inputs[0]
        for n in range(cycles):
            u = inputs[n]

            # quantize the adder sum
            y = p.adder_gain * (previous + p.adder_x1 * x1 + p.adder_x2 * x2) + noise2[n]
            count = int(np.count_nonzero(y > self.thresholds))

            # select the units
            if self.dwa:
                mask = rotate(count, pointer)
                pointer = (pointer + count) % UNITS
            else:
                mask = (1 << count) - 1
            d = self.levels[mask]

            # integrate
            x1, x2 = (p.leak1 * x1 + p.b1 * (mean_unit * p.input_gain * u + p.offset_v - d + noise1[n]),
                      p.leak2 * x2 + p.b2 * x1)
            counts[n] = count
            previous = u
        return counts


def convert_dc(params, vin, cycles, dwa=True, seed=NOISE_SEED):
    """Code and counts of one conversion of a DC input in volts."""
    counts = Modulator(params, dwa, seed).convert(np.full(cycles, float(vin)))
    return result(counts, cycles), counts


def sine_record(params, mode, amplitude_v=0.9, periods=17, conversions=1024, dwa=True, seed=NOISE_SEED):
    """Results of back-to-back conversions of a slow sine, in volts.

    The sine has a whole, prime number of periods in the record, so its
    spectrum needs no window. Each conversion takes its reset cycles too, in
    which the input keeps moving.
    """
    cycles = CYCLES[mode]
    frame = cycles + RESET_CYCLES
    modulator = Modulator(params, dwa, seed)
    voltages = np.empty(conversions)
    for index in range(conversions):
        clock = index * frame + RESET_CYCLES + np.arange(cycles)
        inputs = amplitude_v * np.sin(2 * np.pi * periods * clock / (frame * conversions))
        voltages[index] = code_to_voltage(result(modulator.convert(inputs), cycles), cycles)
    return voltages


def sndr_db(record, periods):
    """SNDR of a record that holds a whole number of periods of one sine."""
    record = np.asarray(record, dtype=float)
    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2
    if periods <= 0 or periods >= spectrum.size - 1:
        raise ValueError("the sine's bin lies outside the spectrum")
    signal = spectrum[periods]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ValueError("the record holds no signal or no error")
    return 10 * np.log10(signal / rest)


def sine_frequency_hz(mode, periods=17, conversions=1024):
    return periods * CLOCK_HZ / ((CYCLES[mode] + RESET_CYCLES) * conversions)
