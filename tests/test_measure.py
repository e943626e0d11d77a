import math

import numpy as np
import pytest

from sopulse import measure
from sopulse.measure import MeasurementError

CHARGES = [80, 1.6, 64, 8, 56, 16, 48, 24, 40, 32]


def linear_codes(gain=10.0, offset=70.0):
    return [gain * charge + offset for charge in CHARGES]


def test_codes_ordered_counts_every_rising_on_scale_code():
    assert measure.codes_ordered(CHARGES, linear_codes()) == 10


def test_codes_ordered_drops_codes_off_either_end():
    codes = linear_codes()
    codes[0] = 1023
    codes[1] = 0
    assert measure.codes_ordered(CHARGES, codes) == 8


def test_codes_ordered_drops_a_code_out_of_order_either_way():
    codes = linear_codes()
    codes[2] = codes[4] - 1  # 64 fC below 56 fC
    assert measure.codes_ordered(CHARGES, codes) == 9
    assert measure.codes_ordered([1.6, 80], [830, 85]) == 1
    assert measure.codes_ordered([80, 1.6], [830, 85]) == 2


def test_codes_ordered_counts_equal_codes_once():
    assert measure.codes_ordered([1, 2, 3], [100, 100, 200]) == 2


def test_inl_of_a_line_is_zero_whatever_the_offset():
    assert measure.inl_pct_fs(CHARGES, linear_codes(offset=-30), 80) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("bump", [5, -5])
def test_inl_refers_the_worst_code_to_the_span_of_full_scale(bump):
    codes = linear_codes()
    codes[6] += bump  # 48 fC
    # 5 codes over 10 codes/fC times 80 fC
    assert measure.inl_pct_fs(CHARGES, codes, 80) == pytest.approx(0.625)


def test_inl_picks_the_worst_in_both_orders():
    codes = linear_codes()
    codes[3] += 2
    codes[7] -= 6
    forward = measure.inl_pct_fs(CHARGES, codes, 80)
    backward = measure.inl_pct_fs(CHARGES[::-1], codes[::-1], 80)
    assert forward == backward == pytest.approx(0.75)


def test_inl_needs_gain():
    with pytest.raises(MeasurementError, match="fall with charge"):
        measure.inl_pct_fs([1.6, 80], [800, 100], 80)
    with pytest.raises(MeasurementError, match="do not change with charge"):
        measure.inl_pct_fs([1.6, 80], [400, 400], 80)
    with pytest.raises(MeasurementError):
        measure.inl_pct_fs([1.6], [100], 80)
    with pytest.raises(MeasurementError):
        measure.inl_pct_fs([1.6, 80], [100, float("nan")], 80)


def test_spread_in_both_orders():
    assert measure.spread_lsb([700, 703, 701]) == 3
    assert measure.spread_lsb([701, 703, 700]) == 3
    with pytest.raises(MeasurementError):
        measure.spread_lsb([700])


def test_baseline_error_is_signless_and_per_pulse_amplitude():
    assert measure.baseline_error_pct(0.30, 0.302, 1.10) == pytest.approx(0.25)
    assert measure.baseline_error_pct(0.30, 0.298, 1.10) == pytest.approx(0.25)
    with pytest.raises(MeasurementError):
        measure.baseline_error_pct(0.30, 0.30, 0.29)


def test_baseline_tail_keeps_its_sign():
    assert measure.baseline_tail_pct(0.30, 0.302, 1.10) == pytest.approx(0.25)
    assert measure.baseline_tail_pct(0.30, 0.298, 1.10) == pytest.approx(-0.25)
    with pytest.raises(MeasurementError):
        measure.baseline_tail_pct(0.30, float("nan"), 1.10)


def test_enc_of_white_noise():
    # 100 nV/rtHz over 1 MHz is 100 uV rms; at 10 mV/fC that is 0.01 fC, about 62 electrons
    frequency = np.linspace(0, 1e6, 1001)
    density = np.full(frequency.size, 100e-9)
    assert measure.enc_electrons(frequency, density, 10e-3) == pytest.approx(62.415, rel=1e-4)
    # twice the density is twice the charge, and twice the gain half
    assert measure.enc_electrons(frequency, 2 * density, 10e-3) == pytest.approx(124.83, rel=1e-4)
    assert measure.enc_electrons(frequency, density, 20e-3) == pytest.approx(31.2075, rel=1e-4)


def test_enc_refuses_bad_input():
    with pytest.raises(MeasurementError):
        measure.enc_electrons([1, 2], [1e-9], 1e-3)
    with pytest.raises(MeasurementError):
        measure.enc_electrons([2, 1], [1e-9, 1e-9], 1e-3)
    with pytest.raises(MeasurementError):
        measure.enc_electrons([1, 2], [1e-9, 1e-9], 0)
    with pytest.raises(MeasurementError):
        measure.enc_electrons([1, 2], [1e-9, math.nan], 1e-3)
