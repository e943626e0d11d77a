"""Model of the Sopulse channel, built from the parameters of its block runs."""

import math

import numpy as np

from sopulse.measure import MeasurementError

BITS = 10
CODES = 1 << BITS

# Plates in the sampling state, index = bit number: MSB at VSS, every other plate at VREF
SAMPLE_PLATES = np.array([1] * (BITS - 1) + [0])

# Coherent sine for SNDR: 1021 is prime, so every sample falls on its own phase
SINE_SAMPLES = 4096
SINE_CYCLES = 1021

# Fine ramp for the code-density test
RAMP_POINTS_PER_CODE = 1000


class Converter:
    """SAR converter on the hold node: bit weights and the comparator's threshold and noise, in volts.

    weights_v[i] is the top plate's step when plate i rises from VSS to VREF with the others held, so it
    already holds the top plate's parasitic. threshold_v is the hold-node level at which the comparator flips
    (VCMP plus its offset), and noise_v its input noise in volts rms.
    """

    def __init__(self, weights_v, threshold_v, noise_v=0.0):
        weights = np.asarray(weights_v, dtype=float)
        if weights.shape != (BITS,) or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
            raise MeasurementError(f"the converter needs {BITS} positive, finite bit weights")
        if not math.isfinite(threshold_v):
            raise MeasurementError("the comparator threshold is not finite")
        if not math.isfinite(noise_v) or noise_v < 0:
            raise MeasurementError("the comparator noise must be finite and not negative")
        self.weights_v = weights
        self.threshold_v = float(threshold_v)
        self.noise_v = float(noise_v)

    @classmethod
    def ideal(cls, lsb_v=1.0, noise_v=0.0):
        """Binary weights with the threshold half an LSB under mid-scale, so that level k LSB gives code k."""
        return cls(lsb_v * 2.0 ** np.arange(BITS), (CODES // 2 - 0.5) * lsb_v, noise_v)

    def codes(self, hold_v, rng=None):
        """Codes for an array of hold-node levels, with the comparator's noise drawn from rng when given."""
        hold = np.asarray(hold_v, dtype=float)
        if hold.size == 0 or not np.all(np.isfinite(hold)):
            raise MeasurementError("the hold levels must be finite and not empty")

        # Top plate against its sampling level: sum of (plate - sampling plate) x weight
        shift = np.zeros_like(hold)
        code = np.zeros(hold.shape, dtype=np.int64)
        for bit in range(BITS - 1, -1, -1):
            top = hold + shift
            if rng is not None and self.noise_v > 0:
                top = top + rng.normal(0.0, self.noise_v, hold.shape)
            decision = top > self.threshold_v
            code |= decision.astype(np.int64) << bit
            if bit == 0:
                break

            # The plate under trial (low now) goes to ~CMP, and the next plate is lowered as its trial.
            shift += np.where(decision, 0.0, self.weights_v[bit])
            shift -= self.weights_v[bit - 1]
        return code

    def transition_v(self, code):
        """Hold level of the edge between code - 1 and code, without noise, for binary-like weights."""
        bits = (np.asarray(code)[..., None] >> np.arange(BITS)) & 1
        return self.threshold_v - self.weights_v[BITS - 1] + bits @ self.weights_v

    def span_v(self):
        """First and last transitions, from code 0 to 1 and from 1022 to 1023."""
        return float(self.transition_v(1)), float(self.transition_v(CODES - 1))

    def lsb_v(self):
        first, last = self.span_v()
        return (last - first) / (CODES - 2)


def ramp_codes(converter, rng=None, points_per_code=RAMP_POINTS_PER_CODE):
    """Codes of a fine ramp from 2 LSB under the first transition to 2 LSB over the last."""
    first, last = converter.span_v()
    lsb = converter.lsb_v()
    hold = np.linspace(first - 2 * lsb, last + 2 * lsb, int(points_per_code * (CODES + 2)))
    return converter.codes(hold, rng)


def _code_array(codes, least):
    array = np.asarray(codes)
    if array.ndim != 1 or array.size < least:
        raise MeasurementError(f"the record needs at least {least} codes, got {array.size}")
    if not np.issubdtype(array.dtype, np.integer):
        as_float = array.astype(float)
        if not np.all(np.isfinite(as_float)) or np.any(as_float != np.round(as_float)):
            raise MeasurementError("a code is not an integer")
        array = as_float.astype(np.int64)
    if array.min() < 0 or array.max() >= CODES:
        raise MeasurementError(f"a code is outside 0 to {CODES - 1}")
    return array


def code_histogram(codes):
    """Hits of each code in a ramp record that runs past both end codes."""
    array = _code_array(codes, 10 * CODES)
    hits = np.bincount(array, minlength=CODES)
    if hits[0] == 0 or hits[-1] == 0:
        raise MeasurementError("the ramp does not reach both end codes, so the inner codes' widths are unknown")
    return hits


def code_density_dnl(codes):
    """DNL of codes 1 to 1022 in LSB, each code's hits against the mean of those codes; index 0 is code 1."""
    inner = code_histogram(codes)[1:-1].astype(float)
    return inner / inner.mean() - 1


def worst_dnl(dnl):
    """Largest DNL of either sign, in LSB."""
    values = np.asarray(dnl, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("the DNL must be finite and not empty")
    return float(np.max(np.abs(values)))


def missing_codes(codes):
    """Codes from 1 to 1022 that the ramp never hit."""
    return int(np.count_nonzero(code_histogram(codes)[1:-1] == 0))


def sine_codes(converter, rng=None, samples=SINE_SAMPLES, cycles=SINE_CYCLES):
    """Codes of a coherently sampled sine whose peaks sit on the first and last transitions."""
    first, last = converter.span_v()
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return converter.codes(0.5 * (first + last) + 0.5 * (last - first) * np.sin(phase + 0.1), rng)


def sndr_db(codes, cycles=SINE_CYCLES):
    """SNDR of a coherent sine record: the power of its bin against every other bin but DC."""
    array = _code_array(codes, 16).astype(float)
    samples = array.size
    if not 0 < cycles < samples / 2 or math.gcd(int(cycles), samples) != 1:
        raise MeasurementError("the cycle count must be prime to the sample count and under half of it")
    power = np.abs(np.fft.fft(array - array.mean())) ** 2
    signal = power[cycles] + power[samples - cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise MeasurementError("the record holds no sine, or nothing but it")
    return float(10 * np.log10(signal / rest))
