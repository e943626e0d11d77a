"""Model of the Sopulse channel, built from the parameters of its block runs."""

import math

import numpy as np

from sopulse.measure import ELECTRONS_PER_FC, MeasurementError

BITS = 10
CODES = 1 << BITS

# Shaping modes: time constants of 0.38 us and 0.25 us
MODES = ("standard", "short")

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


# Top plate

class TopPlate:
    """The hold node's charge against its level, so that a held level far from the threshold converts as it should.

    The plates' weights are taken near the threshold V_th, where the node's whole capacitance is C(V_th). A held
    level V carries the charge Q(V) - Q(V_th) with respect to the threshold, and the SAR balances that charge, so it
    converts as the level u(V) = V_th + (Q(V) - Q(V_th)) / C(V_th) would on a linear node. C(V_th) is the slope of
    Q over 25 mV either side. The detector's input device and the preamp's gate make C change by a few tenths of a
    percent over the range.
    """

    WINDOW_V = 0.025

    def __init__(self, levels_v, charge_c, threshold_v):
        levels = np.asarray(levels_v, dtype=float)
        charge = np.asarray(charge_c, dtype=float)
        if levels.ndim != 1 or levels.shape != charge.shape or levels.size < 10:
            raise MeasurementError("the top plate needs at least 10 levels, each with a charge")
        if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(charge))):
            raise MeasurementError("a level or charge of the top plate is not finite")
        if np.any(np.diff(levels) <= 0) or np.any(np.diff(charge) <= 0):
            raise MeasurementError("the top plate's levels and charges must rise together")
        if not levels[0] + self.WINDOW_V < threshold_v < levels[-1] - self.WINDOW_V:
            raise MeasurementError("the threshold lies outside the top plate's sweep")
        near = np.abs(levels - threshold_v) <= self.WINDOW_V
        if np.count_nonzero(near) < 3:
            raise MeasurementError("the top plate's sweep has too few levels near the threshold")
        self.levels_v = levels
        self.charge_c = charge - np.interp(threshold_v, levels, charge)
        self.threshold_v = float(threshold_v)
        self.threshold_capacitance_f = float(np.polyfit(levels[near], charge[near], 1)[0])

    def linearised_v(self, hold_v):
        hold = np.asarray(hold_v, dtype=float)
        if np.any(hold < self.levels_v[0]) or np.any(hold > self.levels_v[-1]):
            raise MeasurementError("a held level lies outside the top plate's sweep")
        return self.threshold_v + np.interp(hold, self.levels_v, self.charge_c) / self.threshold_capacitance_f


# Front end

class FrontEnd:
    """Hold-node level at the first decision against the charge, and the front end's noise, in one shaping mode.

    V_hold(Q) = V_ped + g1 Q + g2 Q^2 + g3 Q^3, a least-squares cubic through the held levels of a few charges, so the
    pedestal, the gain and the bow of the CSA, shaper and detector are all in it. The noise is the ENC times the gain at
    the small-charge end: sigma_V = ENC / (6241.5 e-/fC) x dV/dQ(0). The held levels and the ENC must come from
    runs in the mode given, because the pedestal, the gain, the bow and the noise all move with the shaping time.
    """

    DEGREE = 3

    def __init__(self, charges_fc, held_v, enc_e, mode="standard"):
        if mode not in MODES:
            raise MeasurementError(f"the shaping mode must be one of {', '.join(MODES)}, not {mode}")
        charges = np.asarray(charges_fc, dtype=float)
        held = np.asarray(held_v, dtype=float)
        if charges.ndim != 1 or charges.shape != held.shape or charges.size <= self.DEGREE:
            raise MeasurementError(f"the front end needs more than {self.DEGREE} charges, each with one held level")
        if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(held)) and np.isfinite(enc_e)):
            raise MeasurementError("a held level, charge or ENC is not finite")
        if len(set(charges.tolist())) != charges.size:
            raise MeasurementError("each charge must be given once")
        self.polynomial = np.polynomial.Polynomial.fit(charges, held, self.DEGREE).convert()
        self.enc_e = float(enc_e)
        self.mode = mode
        if self.gain_v_per_fc(0.0) <= 0:
            raise MeasurementError("the held level does not rise with charge")

    def held_v(self, charge_fc):
        return self.polynomial(np.asarray(charge_fc, dtype=float))

    def gain_v_per_fc(self, charge_fc):
        return float(self.polynomial.deriv()(charge_fc))

    @property
    def noise_v(self):
        return self.enc_e / ELECTRONS_PER_FC * self.gain_v_per_fc(0.0)


# Whole channel

class Channel:
    """Charge to code: the front end's held level, its charge on the top plate, converted by the SAR."""

    def __init__(self, front_end, top_plate, converter):
        self.front_end, self.top_plate, self.converter = front_end, top_plate, converter

    @property
    def mode(self):
        return self.front_end.mode

    def codes(self, charge_fc, rng=None):
        held = self.front_end.held_v(charge_fc)
        if rng is not None:
            held = held + rng.normal(0.0, self.front_end.noise_v, np.shape(held))
        return self.converter.codes(self.top_plate.linearised_v(held), rng)

    def noise_lsb(self):
        """Front-end noise in LSB of the converter's mean step."""
        return self.front_end.noise_v / self.converter.lsb_v()
