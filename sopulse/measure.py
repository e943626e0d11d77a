"""Figures of the channel, computed from codes, waveforms and noise."""

import math

import numpy as np

CODES = 1024
ELECTRONS_PER_FC = 6241.509074


class MeasurementError(ValueError):
    """The input cannot give the figure asked for."""


def _finite(values, name, least=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasurementError(f"{name} needs at least {least} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return array


def on_scale(code):
    """A code off either end of the converter's range means the charge was not measured."""
    return 1 <= code <= CODES - 2


def codes_ordered(charges, codes):
    """How many charges land on scale with codes that rise with charge.

    This is the longest run of on-scale codes, taken in order of charge, in which every code is above the last.
    """
    charges = _finite(charges, "charges")
    codes = _finite(codes, "codes")
    if charges.size != codes.size:
        raise MeasurementError("charges and codes differ in length")
    if len(set(charges.tolist())) != charges.size:
        raise MeasurementError("each charge must be given once")
    ordered = [code for _, code in sorted(zip(charges, codes)) if on_scale(code)]
    longest = [0] * len(ordered)
    for index, code in enumerate(ordered):
        longest[index] = 1 + max((longest[before] for before in range(index) if ordered[before] < code), default=0)
    return max(longest, default=0)


def endpoint_fit(charges, codes):
    """Slope and intercept of the line through the codes of the smallest and the largest charge."""
    charges = _finite(charges, "charges", 2)
    codes = _finite(codes, "codes", 2)
    if charges.size != codes.size:
        raise MeasurementError("charges and codes differ in length")
    low, high = int(np.argmin(charges)), int(np.argmax(charges))
    if charges[high] == charges[low]:
        raise MeasurementError("the charges span nothing")
    slope = (codes[high] - codes[low]) / (charges[high] - charges[low])
    return slope, codes[low] - slope * charges[low]


def inl_pct_fs(charges, codes, full_scale_charge):
    """Largest distance of a code from the endpoint line, in percent of the code span of full-scale charge.

    The span is the fitted gain times the full-scale charge, so an offset does not count as range.
    """
    slope, intercept = endpoint_fit(charges, codes)
    if slope == 0:
        raise MeasurementError("the codes do not change with charge, so there is no gain to refer INL to")
    if slope < 0:
        raise MeasurementError("the codes fall with charge, so there is no gain to refer INL to")
    charges = np.asarray(charges, dtype=float)
    error = np.asarray(codes, dtype=float) - (slope * charges + intercept)
    return float(np.max(np.abs(error)) / (slope * full_scale_charge) * 100)


def spread_lsb(codes):
    """Largest difference between codes of the same charge."""
    codes = _finite(codes, "codes", 2)
    return float(np.max(codes) - np.min(codes))


def baseline_tail_pct(before_v, after_v, peak_v):
    """Signed level of the output above its rest level, in percent of the pulse's own amplitude."""
    amplitude = peak_v - before_v
    if not all(map(math.isfinite, (before_v, after_v, peak_v))) or amplitude <= 0:
        raise MeasurementError("the pulse has no positive amplitude")
    return (after_v - before_v) / amplitude * 100


def baseline_error_pct(before_v, after_v, peak_v):
    """Distance of the output from its rest level, in percent of the pulse's own amplitude."""
    return abs(baseline_tail_pct(before_v, after_v, peak_v))


def enc_electrons(frequency_hz, density_v_per_rthz, gain_v_per_fc):
    """Equivalent noise charge from an output noise density and the shaper's peak per femtocoulomb."""
    frequency = _finite(frequency_hz, "frequencies", 2)
    density = _finite(density_v_per_rthz, "densities", 2)
    if frequency.size != density.size:
        raise MeasurementError("frequencies and densities differ in length")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequencies must rise")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    if not math.isfinite(gain_v_per_fc) or gain_v_per_fc <= 0:
        raise MeasurementError("the gain must be positive")
    power = density ** 2
    total_v = math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))
    return total_v / gain_v_per_fc * ELECTRONS_PER_FC
