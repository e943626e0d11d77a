import numpy as np
import pytest

from sopulse import model
from sopulse.measure import MeasurementError
from sopulse.model import Converter


def with_weight(bit, extra_lsb):
    ideal = Converter.ideal()
    weights = ideal.weights_v.copy()
    weights[bit] += extra_lsb
    return Converter(weights, ideal.threshold_v)


def rtl_codes(converter, hold):
    """The plate walk of sar_ctrl, one level at a time, with the dac register as the logic holds it."""
    codes = []
    for level in hold:
        dac = [1] * 9 + [0]
        result = 0
        for bit in range(9, -1, -1):
            top = level + sum((dac[i] - model.SAMPLE_PLATES[i]) * converter.weights_v[i] for i in range(10))
            decision = int(top > converter.threshold_v)
            result |= decision << bit
            if bit:
                dac[bit] = 1 - decision
                dac[bit - 1] = 0
        codes.append(result)
    return np.array(codes)


# SAR decision rule
def test_ideal_converter_gives_the_level_in_lsb_rounded():
    hold = np.array([-3.0, 0.4, 0.6, 1.0, 300.2, 511.4, 511.6, 700.7, 1022.4, 1022.6, 1500.0])
    assert Converter.ideal().codes(hold).tolist() == [0, 0, 1, 1, 300, 511, 512, 701, 1022, 1023, 1023]


def test_codes_scale_with_the_lsb_in_volts():
    converter = Converter.ideal(lsb_v=1.12e-3)
    assert converter.codes(np.array([100.2, 900.8]) * 1.12e-3).tolist() == [100, 901]


def test_vectorised_walk_matches_the_logic_one_level_at_a_time():
    rng = np.random.default_rng(3)
    weights = 2.0 ** np.arange(10) * (1 + rng.normal(0, 0.01, 10))
    converter = Converter(weights, 511.3)
    hold = rng.uniform(-5, 1030, 2000)
    assert np.array_equal(converter.codes(hold), rtl_codes(converter, hold))


def test_msb_plate_rises_when_its_decision_is_low():
    # With only the MSB heavy, levels under mid-scale see the extra weight and those over it do not.
    converter = with_weight(9, 10)
    assert converter.codes(np.array([600.2, 300.2])).tolist() == [600, 310]


def test_threshold_moves_every_code_alike():
    converter = Converter(Converter.ideal().weights_v, 511.5 + 3)
    assert converter.codes(np.array([10.0, 600.0])).tolist() == [7, 597]


def test_transitions_of_the_ideal_converter_sit_half_an_lsb_under_each_code():
    converter = Converter.ideal()
    assert converter.transition_v(np.array([1, 512, 1023])) == pytest.approx([0.5, 511.5, 1022.5])
    assert converter.lsb_v() == pytest.approx(1.0)


def test_noise_is_drawn_only_with_a_generator():
    converter = Converter.ideal(noise_v=0.5)
    hold = np.full(20000, 511.5 + 0.5)
    assert np.all(converter.codes(hold) == 512)
    noisy = converter.codes(hold, np.random.default_rng(1))
    # One sigma above the MSB's threshold: 84% of the first decisions are high.
    assert np.mean(noisy >= 512) == pytest.approx(0.841, abs=0.01)


def test_converter_refuses_garbled_parameters():
    weights = Converter.ideal().weights_v
    with pytest.raises(MeasurementError):
        Converter(weights[:9], 511.5)
    with pytest.raises(MeasurementError):
        Converter(np.where(np.arange(10) == 3, -8.0, weights), 511.5)
    with pytest.raises(MeasurementError):
        Converter(weights, float("nan"))
    with pytest.raises(MeasurementError):
        Converter(weights, 511.5, -1e-4)
    with pytest.raises(MeasurementError):
        Converter.ideal().codes(np.array([1.0, float("nan")]))


# Code-density DNL and missing codes
def test_ideal_converter_has_no_dnl_and_no_missing_code():
    codes = model.ramp_codes(Converter.ideal())
    assert model.worst_dnl(model.code_density_dnl(codes)) == pytest.approx(0, abs=0.005)
    assert model.missing_codes(codes) == 0


def test_bit_one_lsb_heavy_doubles_a_code_and_drops_another():
    # Bit 5 at 33 LSB: each code ending in 011111 is 2 LSB wide, each ending in 111111 below 1023 is 0,
    # so 15 codes go missing and the 1022 inner codes span 1023 LSB.
    codes = model.ramp_codes(with_weight(5, 1.0))
    dnl = model.code_density_dnl(codes)
    assert model.missing_codes(codes) == 15
    assert model.worst_dnl(dnl) == pytest.approx(1.0, abs=0.005)
    assert dnl[31 - 1] == pytest.approx(2 * 1022 / 1023 - 1, abs=0.005)
    assert dnl[63 - 1] == -1
    assert dnl[64 - 1] == pytest.approx(1022 / 1023 - 1, abs=0.005)


def test_bit_half_an_lsb_light_narrows_and_widens_codes():
    # Bit 5 at 31.5 LSB: codes ending in 011111 are 0.5 LSB wide, those ending in 111111 are 1.5 LSB.
    codes = model.ramp_codes(with_weight(5, -0.5))
    dnl = model.code_density_dnl(codes)
    assert model.missing_codes(codes) == 0
    assert dnl[31 - 1] == pytest.approx(0.5 * 1022 / 1021.5 - 1, abs=0.005)
    assert dnl[63 - 1] == pytest.approx(1.5 * 1022 / 1021.5 - 1, abs=0.005)
    assert model.worst_dnl(dnl) == pytest.approx(0.5, abs=0.005)


def test_worst_dnl_takes_the_largest_of_either_sign_in_both_orders():
    assert model.worst_dnl([0.2, -0.45, 0.3]) == 0.45
    assert model.worst_dnl([0.45, -0.2, -0.3]) == 0.45
    assert model.worst_dnl([-0.3, 0.45]) == 0.45


def test_end_codes_are_left_out_of_the_dnl():
    hits = np.full(1024, 100)
    hits[0] = 5000
    hits[1023] = 3
    codes = np.repeat(np.arange(1024), hits)
    dnl = model.code_density_dnl(codes)
    assert dnl.size == 1022
    assert model.worst_dnl(dnl) == 0


def test_code_density_refuses_garbled_records():
    good = model.ramp_codes(Converter.ideal())
    with pytest.raises(MeasurementError):
        model.code_density_dnl(good[good > 0])  # ramp starts inside code 1
    with pytest.raises(MeasurementError):
        model.missing_codes(good[good < 1023])  # ramp stops short of the last code
    with pytest.raises(MeasurementError):
        model.code_density_dnl(good[:500])  # truncated
    with pytest.raises(MeasurementError):
        model.code_density_dnl(np.append(good, 1024))
    with pytest.raises(MeasurementError):
        model.code_density_dnl(np.append(good.astype(float), 3.5))
    with pytest.raises(MeasurementError):
        model.worst_dnl([])
    with pytest.raises(MeasurementError):
        model.worst_dnl([0.1, float("nan")])


# SNDR
def test_sndr_of_an_ideal_quantiser():
    assert model.sndr_db(model.sine_codes(Converter.ideal())) == pytest.approx(61.96, abs=0.1)


def test_sine_follows_the_converter_span_so_an_offset_does_not_clip_it():
    shifted = Converter(Converter.ideal().weights_v, 511.5 + 40)
    codes = model.sine_codes(shifted)
    assert codes.min() <= 1 and codes.max() >= 1022
    assert model.sndr_db(codes) == pytest.approx(model.sndr_db(model.sine_codes(Converter.ideal())), abs=0.05)


def test_sndr_of_a_nine_bit_quantiser_is_six_db_lower():
    nine_bit = model.sine_codes(Converter.ideal()) // 2 * 2
    assert model.sndr_db(nine_bit) == pytest.approx(61.96 - 6.02, abs=0.3)


def test_sndr_refuses_garbled_records():
    codes = model.sine_codes(Converter.ideal())
    with pytest.raises(MeasurementError):
        model.sndr_db(codes, cycles=1024)  # not prime to 4096
    with pytest.raises(MeasurementError):
        model.sndr_db(codes, cycles=2049)
    with pytest.raises(MeasurementError):
        model.sndr_db(np.full(4096, 512))
    with pytest.raises(MeasurementError):
        model.sndr_db(codes[:8])
    with pytest.raises(MeasurementError):
        model.sndr_db(np.append(codes[:-1], -1))


# Front end, top plate and whole channel

def test_front_end_reproduces_a_line_and_its_noise():
    charges = [80, 1.6, 48, 8, 24]
    front_end = model.FrontEnd(charges, [0.3 + 0.01 * q for q in charges], 250.0)
    assert front_end.held_v(40.0) == pytest.approx(0.7, abs=1e-9)
    assert front_end.gain_v_per_fc(0.0) == pytest.approx(0.01, rel=1e-6)
    assert front_end.noise_v == pytest.approx(250.0 / 6241.509074 * 0.01, rel=1e-6)


def test_front_end_keeps_a_bow():
    charges = np.array([80, 1.6, 48, 8, 24])
    front_end = model.FrontEnd(charges, 0.3 + 0.01 * charges + 2e-6 * charges ** 2, 0.0)
    assert front_end.held_v(60.0) == pytest.approx(0.3 + 0.6 + 2e-6 * 3600, abs=1e-9)


@pytest.mark.parametrize("charges, held", [
    ([80, 1.6, 48], [1.1, 0.32, 0.8]),
    ([80, 1.6, 48, 8, 8], [1.1, 0.32, 0.8, 0.4, 0.4]),
    ([80, 1.6, 48, 8, 24], [1.1, 0.32, float("nan"), 0.4, 0.55]),
    ([80, 1.6, 48, 8, 24], [0.3, 1.1, 0.5, 0.9, 0.7]),
])
def test_front_end_refuses_bad_runs(charges, held):
    with pytest.raises(MeasurementError):
        model.FrontEnd(charges, held, 200.0)


def test_flat_top_plate_changes_nothing():
    levels = np.linspace(0.2, 1.5, 200)
    top = model.TopPlate(levels, 10e-12 * levels, 0.83)
    assert top.linearised_v([0.35, 0.83, 1.2]) == pytest.approx([0.35, 0.83, 1.2], abs=1e-9)


def test_top_plate_with_rising_capacitance():
    # C = C0 (1 + k (V - Vth)) gives u - Vth = (V - Vth) + k (V - Vth)^2 / 2 on either side.
    levels = np.linspace(0.2, 1.5, 2601)
    top = model.TopPlate(levels, 10e-12 * ((levels - 0.8) + 0.05 * (levels - 0.8) ** 2), 0.8)
    assert top.linearised_v(1.3) == pytest.approx(0.8 + 0.5 + 0.0125, abs=1e-6)
    assert top.linearised_v(0.3) == pytest.approx(0.8 - 0.5 + 0.0125, abs=1e-6)


def test_top_plate_refuses_levels_outside_its_sweep():
    levels = np.linspace(0.2, 1.5, 200)
    top = model.TopPlate(levels, 10e-12 * levels, 0.83)
    with pytest.raises(MeasurementError):
        top.linearised_v(1.6)
    with pytest.raises(MeasurementError):
        model.TopPlate(levels[::-1], 10e-12 * levels, 0.83)
    with pytest.raises(MeasurementError):
        model.TopPlate(levels, 10e-12 * levels, 1.7)
    with pytest.raises(MeasurementError):
        model.TopPlate(levels, 10e-12 * levels[::-1], 0.83)


def test_channel_codes_of_a_linear_chain():
    # 1 mV LSB, level k mV converts to code k; 0.1 V pedestal and 10 mV/fC put 40 fC at code 500.
    charges = [80, 1.6, 48, 8, 24]
    front_end = model.FrontEnd(charges, [0.1 + 0.01 * q for q in charges], 0.0)
    levels = np.linspace(-0.1, 1.2, 300)
    top = model.TopPlate(levels, 10e-12 * levels, 0.5115)
    channel = model.Channel(front_end, top, model.Converter.ideal(1e-3))
    assert list(channel.codes(np.array([40.0, 20.0]))) == [500, 300]


def test_front_end_keeps_its_shaping_mode():
    front_end = model.FrontEnd([80, 1.6, 48, 8, 24], [1.2, 0.39, 0.88, 0.45, 0.61], 250, "short")
    assert front_end.mode == "short"


def test_front_end_refuses_an_unknown_mode():
    with pytest.raises(MeasurementError):
        model.FrontEnd([80, 1.6, 48, 8, 24], [1.2, 0.39, 0.88, 0.45, 0.61], 250, "fast")
