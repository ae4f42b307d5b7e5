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

# Noise is drawn in blocks of this many cycles, longer than a record of 1,024
# precise conversions, so a record's flicker noise is one sequence.
NOISE_BLOCK_CYCLES = 1 << 19

# Noise terms of the parameters, as the model bench hands them over
NOISE_FIELDS = ("int1_noise_v", "int1_spectrum_hz", "int1_spectrum_v2_hz", "int2_noise_v", "adder_noise_v",
                "comparator_noise_v")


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
    offset2_v: float = 0.0
    int1_noise_v: float = 0.0
    int1_spectrum_hz: tuple = ()
    int1_spectrum_v2_hz: tuple = ()
    int2_noise_v: float = 0.0
    adder_noise_v: float = 0.0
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


def advance(pointer, count):
    """The DWA pointer after a code of count units."""
    return (pointer + count) % UNITS


def dwa_masks(counts):
    """Select masks of one conversion, the pointer starting at unit 0."""
    pointer = 0
    masks = []
    for count in counts:
        masks.append(rotate(int(count), pointer))
        pointer = advance(pointer, int(count))
    return masks


def spectrum_density(frequency_hz, spectrum_hz, spectrum_v2_hz):
    """A tabulated one-sided density at the given frequencies.

    The table is interpolated in log-log. Below its first point it is carried
    on as 1/f, because flicker noise dominates there, and above its last
    point it is zero.
    """
    table_f = np.asarray(spectrum_hz, dtype=float)
    table_s = np.asarray(spectrum_v2_hz, dtype=float)
    if table_f.ndim != 1 or table_f.size < 2 or table_f.shape != table_s.shape:
        raise ValueError("a noise spectrum needs two points or more, with one density each")
    if not (np.all(np.isfinite(table_f)) and np.all(np.isfinite(table_s))):
        raise ValueError("a noise spectrum holds a value that is not finite")
    if table_f[0] <= 0 or np.any(np.diff(table_f) <= 0) or np.any(table_s <= 0):
        raise ValueError("a noise spectrum needs rising, positive frequencies and positive densities")
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.exp(np.interp(np.log(frequency_hz), np.log(table_f), np.log(table_s)))
    below = frequency_hz < table_f[0]
    density[below] = table_s[0] * table_f[0] / frequency_hz[below]
    density[frequency_hz > table_f[-1]] = 0.0
    return density


def coloured_noise(spectrum_hz, spectrum_v2_hz, cycles, rng, clock_hz=CLOCK_HZ):
    """A sequence of cycles samples, one per clock, whose density follows the table up to half the clock.

    Each frequency bin of the record gets a Gaussian phasor of the power in
    its band, so the variance of the sequence is the integral of the density
    from clock/cycles to clock/2.
    """
    bins = np.arange(1, cycles // 2 + 1) * clock_hz / cycles
    power = spectrum_density(bins, spectrum_hz, spectrum_v2_hz) * clock_hz / cycles
    if cycles % 2 == 0:
        power[-1] = 0.0
    phasors = np.zeros(cycles // 2 + 1, dtype=complex)
    draw = rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size)
    phasors[1:] = draw * np.sqrt(power) * cycles / 2
    return np.fft.irfft(phasors, n=cycles)


class NoiseSource:
    """Per-cycle noise of every term from one seed.

    Each call to take() continues the same sequences, so back-to-back
    conversions see the first integrator's flicker noise move between them
    as it would on silicon. That term is drawn in blocks of
    NOISE_BLOCK_CYCLES, the white terms as they are needed.
    """

    def __init__(self, params, seed=NOISE_SEED, comparator_sigma=0.0, adder_sigma=0.0):
        self.params = params
        self.rng = np.random.default_rng(seed)
        self.sigmas = {"int1": params.int1_noise_v, "int2": params.int2_noise_v, "adder": adder_sigma}
        self.comparator_sigma = comparator_sigma
        self.coloured = len(params.int1_spectrum_hz) > 0
        self.block = None
        self.position = NOISE_BLOCK_CYCLES

    def coloured_part(self, cycles):
        parts = []
        while cycles > 0:
            if self.position == NOISE_BLOCK_CYCLES:
                self.block = coloured_noise(self.params.int1_spectrum_hz, self.params.int1_spectrum_v2_hz,
                                            NOISE_BLOCK_CYCLES, self.rng)
                self.position = 0
            count = min(cycles, NOISE_BLOCK_CYCLES - self.position)
            parts.append(self.block[self.position:self.position + count])
            self.position += count
            cycles -= count
        return np.concatenate(parts)

    def take(self, cycles):
        """The next cycles samples of each term."""
        noise = {name: sigma * self.rng.standard_normal(cycles) if sigma else np.zeros(cycles)
                 for name, sigma in self.sigmas.items()}
        if self.coloured:
            noise["int1"] = noise["int1"] + self.coloured_part(cycles)
        noise["comparators"] = (self.comparator_sigma * self.rng.standard_normal((cycles, UNITS))
                                if self.comparator_sigma else np.zeros((cycles, UNITS)))
        return noise


def unit_mismatch(sigma, seed=MISMATCH_SEED):
    """Unit values with a relative sigma, normalised to a mean of 1."""
    draw = 1 + sigma * np.random.default_rng(seed).standard_normal(UNITS)
    return tuple(draw / draw.mean())


class Modulator:
    """The loop of the architecture, one clock cycle at a time.

        x1[n+1] = leak1 x1[n] + b1 (g c u[n] + offset - d[n] + e1[n])
        x2[n+1] = leak2 x2[n] + b2 (x1[n] + e2[n]) + offset2
        y[n]    = adder_gain (u[n-1] + a1 x1[n] + a2 x2[n]) + ea[n]
        d[n]    = sum of +-unit / 7 over the units, + where selected

    c is the mean unit, g the input's gain against the reference, u the
    input and d the DAC level in units of the reference. b1 and b2 are the
    integrators' effective gains a step, so they hold each step's settling
    error, and the leaks hold the OTAs' finite gain. e1 is the first
    integrator's noise referred to the input, white per sample plus the
    part of its spectrum below half the clock as one sequence over the
    record. e2 is the second integrator's noise referred to its input, ea
    the adder's sampled noise, and each comparator adds its own noise to y
    before its threshold. The adder weights a1 and a2 are its capacitor
    ratios against the input, 2/b1 and 1/(b1 b2) by design, and the
    thresholds are the ladder's taps over the adder's scale. Every
    conversion starts with its reset cycles, in which the noise moves on.
    """

    def __init__(self, params=None, dwa=True, seed=NOISE_SEED):
        self.params = params or Parameters()
        self.dwa = dwa
        p = self.params
        self.units = np.asarray(p.units, dtype=float)
        if self.units.shape != (UNITS,):
            raise ValueError("seven unit values are needed")
        self.thresholds = np.asarray(p.thresholds, dtype=float)
        if self.thresholds.shape != (UNITS,):
            raise ValueError("seven thresholds are needed")
        volts_to_sum = (2 / UNITS) / p.quantizer_step_v
        self.noise = NoiseSource(p, seed, p.comparator_noise_v * volts_to_sum, p.adder_noise_v * volts_to_sum)
        self.masks = []
        self.peak_x1 = 0.0
        self.peak_x2 = 0.0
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

        # take the noise of the reset cycles and of this conversion
        noise = self.noise.take(RESET_CYCLES + cycles)
        noise1 = noise["int1"][RESET_CYCLES:]
        noise2 = noise["int2"][RESET_CYCLES:]
        thresholds = self.thresholds - noise["comparators"][RESET_CYCLES:] - noise["adder"][RESET_CYCLES:, None]

        counts = np.empty(cycles, dtype=np.int64)
        self.masks = []
        pointer = 0
        previous = inputs[0]
        for n in range(cycles):
            u = inputs[n]

            # quantize the adder sum
            y = p.adder_gain * (previous + p.adder_x1 * x1 + p.adder_x2 * x2)
            count = int(np.count_nonzero(y > thresholds[n]))

            # select the units
            if self.dwa:
                mask = rotate(count, pointer)
                pointer = advance(pointer, count)
            else:
                mask = (1 << count) - 1
            d = self.levels[mask]
            self.masks.append(mask)

            # integrate
            x1_next = p.leak1 * x1 + p.b1 * (mean_unit * p.input_gain * u + p.offset_v - d + noise1[n])
            x2 = p.leak2 * x2 + p.b2 * (x1 + noise2[n]) + p.offset2_v
            x1 = x1_next
            self.peak_x1 = max(self.peak_x1, abs(x1))
            self.peak_x2 = max(self.peak_x2, abs(x2))
            counts[n] = count
            previous = u
        return counts


def convert_dc(params, vin, cycles, dwa=True, seed=NOISE_SEED):
    """Code and counts of one conversion of a DC input in volts."""
    counts = Modulator(params, dwa, seed).convert(np.full(cycles, float(vin)))
    return result(counts, cycles), counts


def sine_record(params, mode, amplitude_v=0.9, periods=17, conversions=1024, dwa=True, seed=NOISE_SEED,
                modulator=None):
    """Results of back-to-back conversions of a slow sine, in volts.

    The sine has a whole, prime number of periods in the record, so its
    spectrum needs no window. Each conversion takes its reset cycles too, in
    which the input keeps moving. A modulator given is used as it stands, so
    its peaks can be read afterwards.
    """
    cycles = CYCLES[mode]
    frame = cycles + RESET_CYCLES
    modulator = modulator or Modulator(params, dwa, seed)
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
