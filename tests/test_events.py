from pathlib import Path

import pytest

from rawfiles import every_group, rawfile
from sopulse import events, post
from sopulse.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_codes_are_read_at_each_valid_strobe():
    codes = events.strobed_codes((CASES / "eprint_three_codes.txt").read_text())
    assert [code for _, code in codes] == [69, 830, 85]
    assert codes[0][0] == pytest.approx(8.301701e-06)


def test_msb_comes_first():
    text = "Time or Step\nvalid\nb1\nb0\n\n0.0 0s 0s 0s\n1e-6 1s 1s 0s\n"
    assert events.strobed_codes(text) == [(1e-6, 2)]


def test_unknown_bit_at_a_strobe_fails():
    text = "Time or Step\nvalid\nb1\nb0\n\n0.0 0s 0s 0s\n1e-6 1s Us 0s\n"
    with pytest.raises(MeasurementError):
        events.strobed_codes(text)


@pytest.mark.parametrize("text", ["", "Time or Step\n", "Time or Step\nvalid\nb0\n\n0.0 0s\n", "Time or Step\nvalid\nb0\n\n0.0 0s 1s\n1e-6 1s two\n"])
def test_garbled_listing_fails(text):
    with pytest.raises(MeasurementError):
        events.strobed_codes(text)


def test_convert_figures(tmp_path):
    (tmp_path / "codes.txt").write_text((CASES / "eprint_three_codes.txt").read_text())
    figures = post.convert(tmp_path)
    assert figures["codes_ordered"] == 2
    assert figures["small_step_codes"] == 16


def test_convert_needs_three_conversions(tmp_path):
    text = (CASES / "eprint_three_codes.txt").read_text().split("3.0301701000e-05")[0]
    (tmp_path / "codes.txt").write_text(text)
    with pytest.raises(MeasurementError):
        post.convert(tmp_path)


def test_missing_listing_fails(tmp_path):
    assert post.main(["convert", str(tmp_path)]) == 1


def write_noise_run(folder, density=100e-9, gain="1.0000000000e-02"):
    frequency = [index * 1e3 for index in range(1001)]
    (folder / "noise_spectrum.txt").write_text("".join(f" {f:.10e}  {density:.10e} \n" for f in frequency))
    (folder / "run.log").write_text(f"noise_total_v = 1.0e-04\ngain_v_per_fc = {gain}\n")
    (folder / "noise_parts.raw").write_text(rawfile(every_group()))


def test_noise_figure_from_spectrum_and_gain(tmp_path):
    write_noise_run(tmp_path)
    assert post.noise(tmp_path)["enc_e"] == pytest.approx(62.415, rel=1e-4)


@pytest.mark.parametrize("gain", ["nan", "failed"])
def test_noise_needs_a_gain(tmp_path, gain):
    write_noise_run(tmp_path, gain=gain)
    with pytest.raises(MeasurementError):
        post.noise(tmp_path)


def test_noise_needs_its_spectrum(tmp_path):
    write_noise_run(tmp_path)
    (tmp_path / "noise_spectrum.txt").write_text("1e3 2e-9 5\n2e3 2e-9 5\n")
    with pytest.raises(MeasurementError):
        post.noise(tmp_path)
    (tmp_path / "noise_spectrum.txt").unlink()
    with pytest.raises(MeasurementError):
        post.noise(tmp_path)


def sequence_listing(times_and_codes):
    rows = ["0.0 0s " + " ".join(["0s"] * 10)]
    for time, code in times_and_codes:
        bits = " ".join(f"{bit}s" for bit in format(code, "010b"))
        rows += [f"{time:.6e} 1s {bits}", f"{time + 1e-7:.6e} 0s {bits}"]
    names = "\n".join(["valid", *(f"b{bit}" for bit in range(10))])
    return f"Time or Step\n{names}\n\n" + "\n".join(rows) + "\n"


def flag_listing(times_and_flags):
    """eprint listing of VALID and PILEUP."""
    rows = ["0.0 0s 0s"]
    for time, flag in times_and_flags:
        rows += [f"{time:.6e} 1s {flag}s", f"{time + 1e-7:.6e} 0s {flag}s"]
    return "Time or Step\nvalid\npileup\n\n" + "\n".join(rows) + "\n"


SEQUENCE_STROBES = [(7.4e-6, 156), (15.4e-6, 448), (25.4e-6, 170), (29.9e-6, 301), (37.9e-6, 301), (49.9e-6, 270),
                    (60.8e-6, 402), (65.7e-6, 801), (69.3e-6, 140)]
SEQUENCE_FLAGS = [0, 0, 0, 1, 0, 1, 1, 0, 1]


def write_sequence_run(folder, strobes, flags):
    (folder / "codes.txt").write_text(sequence_listing(strobes))
    (folder / "pileup.txt").write_text(flag_listing([(time, flag) for (time, _), flag in zip(strobes, flags)]))


def test_sequence_finds_an_extra_conversion_and_the_pileup_error(tmp_path):
    strobes = [*SEQUENCE_STROBES[:4], (33.5e-6, 72), *SEQUENCE_STROBES[4:]]
    write_sequence_run(tmp_path, strobes, [*SEQUENCE_FLAGS[:4], 0, *SEQUENCE_FLAGS[4:]])
    figures = post.sequence(tmp_path)
    assert figures["extra_conversions"] == 1
    assert figures["pileup_error_lsb"] == 14
    assert figures["code_long_trigger"] == 301
    assert figures["pileup_missed"] == 0
    assert figures["pileup_false"] == 0


def test_sequence_counts_a_missed_and_a_false_pileup(tmp_path):
    write_sequence_run(tmp_path, SEQUENCE_STROBES, [0, 1, 0, 0, 1, 0, 1, 1, 1])
    figures = post.sequence(tmp_path)
    assert figures["pileup_missed"] == 2
    assert figures["pileup_false"] == 3


def test_sequence_takes_the_expected_flags(tmp_path):
    write_sequence_run(tmp_path, SEQUENCE_STROBES, SEQUENCE_FLAGS)
    figures = post.sequence(tmp_path)
    assert figures["extra_conversions"] == 0
    assert figures["pileup_missed"] == 0
    assert figures["pileup_false"] == 0


def test_sequence_needs_the_pileup_listing(tmp_path):
    (tmp_path / "codes.txt").write_text(sequence_listing(SEQUENCE_STROBES))
    with pytest.raises(MeasurementError):
        post.sequence(tmp_path)


def test_sequence_with_a_missed_conversion_fails(tmp_path):
    strobes = [*SEQUENCE_STROBES[:2], *SEQUENCE_STROBES[3:]]
    write_sequence_run(tmp_path, strobes, [0] * 8)
    with pytest.raises(MeasurementError):
        post.sequence(tmp_path)


# Short-mode channel: 48 fC first, ten charges, three shapes, then 24 fC twice in the standard mode
SHORT_CODES = [551, 931, 85, 748, 152, 656, 256, 548, 318, 443, 381, 740, 739, 741, 322, 320]


def test_short_channel_figures(tmp_path):
    times = [8e-6 + 7e-6 * index for index in range(14)] + [108.5e-6, 120.5e-6]
    write_sequence_run(tmp_path, list(zip(times, SHORT_CODES)), [0] * 16)
    (tmp_path / "run.log").write_text("analog_idd_ma = 6.41e-01\n")
    figures = post.channel_short(tmp_path)
    assert figures["code_48fc"] == 548
    assert figures["codes_ordered"] == 10
    assert figures["spread_lsb"] == 2
    assert figures["mode_change_error_lsb"] == 3
    assert figures["pileup_flags"] == 0
    assert figures["analog_idd_ma"] == pytest.approx(0.641)


def test_short_channel_needs_every_conversion(tmp_path):
    times = [8e-6 + 7e-6 * index for index in range(15)]
    write_sequence_run(tmp_path, list(zip(times, SHORT_CODES)), [0] * 15)
    with pytest.raises(MeasurementError):
        post.channel_short(tmp_path)


def test_baseline_from_printed_levels(tmp_path):
    (tmp_path / "run.log").write_text("base_v              =  3.000000e-01\ntop_v               =  1.150000e+00 at=  2.08e-05\n"
                                      "early_v             =  3.034000e-01\nlate_v              =  2.983000e-01\n"
                                      "csa_in_v            =  8.012000e-01\nsum1_v              =  7.999000e-01\n")
    figures = post.baseline(tmp_path)
    assert figures["error_pct_fs"] == pytest.approx(0.2)
    assert figures["error_4us_pct_fs"] == pytest.approx(0.4)
    assert figures["tail_pct_fs"] == pytest.approx(-0.2)
    assert figures["tail_4us_pct_fs"] == pytest.approx(0.4)
    assert figures["sum1_offset_mv"] == pytest.approx(-1.3)


def test_baseline_with_a_failed_measure_fails(tmp_path):
    (tmp_path / "run.log").write_text("base_v              =  3.000000e-01\ntop_v               =  1.150000e+00\nearly_v = 3.1e-01\n"
                                      "late_v = failed\ncsa_in_v = 0.8\nsum1_v = 0.8\n")
    with pytest.raises(MeasurementError):
        post.baseline(tmp_path)


def test_baseline_without_the_sum_node_fails(tmp_path):
    (tmp_path / "run.log").write_text("base_v = 0.3\ntop_v = 1.15\nearly_v = 0.3034\nlate_v = 0.3017\ncsa_in_v = 0.8012\n")
    with pytest.raises(MeasurementError):
        post.baseline(tmp_path)


def write_test_path_run(folder, injected="40.0", injection_code=437, returned_code=88):
    strobes = [(8.3e-6, 85), (14.3e-6, 389), (20.3e-6, 549), (26.3e-6, injection_code), (33.3e-6, 40), (39.3e-6, 487),
               (45.3e-6, 934), (52.3e-6, 85), (116.0e-6, returned_code)]
    (folder / "codes.txt").write_text(sequence_listing(strobes))
    (folder / "run.log").write_text(f"injected_fc = {injected}\ninjected_small_fc = 1.6\nramp_low_gap_v = 1e-5\n"
                                    "ramp_mid_gap_v = -2e-4\nramp_high_gap_v = 3e-5\n")


def test_test_paths_figures(tmp_path):
    write_test_path_run(tmp_path)
    figures = post.test_paths(tmp_path)
    # 10 codes/fC between the 32 and 48 fC sensor codes, so 40 fC of injection belongs at code 469
    assert figures["injection_error_lsb"] == pytest.approx(32)
    assert figures["injection_after_ramp_error_lsb"] == pytest.approx(0)
    assert figures["ramp_settle_mv"] == pytest.approx(0.2)
    assert figures["ramp_mid_error_lsb"] == pytest.approx(487 - (40 + 894 * 0.5 / 0.95))
    assert figures["small_after_return_error_lsb"] == 3


def test_small_charge_after_the_return_is_signless(tmp_path):
    write_test_path_run(tmp_path, returned_code=81)
    assert post.test_paths(tmp_path)["small_after_return_error_lsb"] == 4


def test_test_paths_need_the_conversion_after_the_return(tmp_path):
    write_test_path_run(tmp_path)
    text = (tmp_path / "codes.txt").read_text().split("1.160000e-04")[0]
    (tmp_path / "codes.txt").write_text(text)
    with pytest.raises(MeasurementError):
        post.test_paths(tmp_path)


def test_test_paths_error_is_signless(tmp_path):
    write_test_path_run(tmp_path, injection_code=501)
    assert post.test_paths(tmp_path)["injection_error_lsb"] == pytest.approx(32)


def test_test_paths_need_the_injected_charge(tmp_path):
    write_test_path_run(tmp_path, injected="failed")
    with pytest.raises(MeasurementError):
        post.test_paths(tmp_path)


def test_linearity_figures_follow_the_bench_order(tmp_path):
    # 80, 1.6, 48, 24 and 32 fC; the 24 fC code sits 6 codes under the endpoint line of 10 codes per fC
    strobes = [(8.3e-6, 850), (20.3e-6, 66), (32.3e-6, 530), (44.3e-6, 284), (56.3e-6, 370)]
    (tmp_path / "codes.txt").write_text(sequence_listing(strobes))
    figures = post.linearity(tmp_path)
    assert figures["code_1p6fc"] == 66 and figures["code_80fc"] == 850
    assert figures["codes_ordered"] == 5
    assert figures["inl_pct_fs"] == pytest.approx(6 / 800 * 100)


def test_offsets_in_the_bench_order(tmp_path):
    (tmp_path / "codes.txt").write_text(sequence_listing([(7.7e-6, 58), (13.7e-6, 941)]))
    assert post.offsets(tmp_path) == {"code_1p6fc": 58, "code_80fc": 941}


def test_offsets_need_both_conversions(tmp_path):
    (tmp_path / "codes.txt").write_text(sequence_listing([(7.7e-6, 58)]))
    with pytest.raises(MeasurementError):
        post.offsets(tmp_path)


def write_front_end_run(folder, peaks):
    lines = [f"base{index}_v = 0.3\npeak{index}_v = {peak}\n" for index, peak in enumerate(peaks)]
    (folder / "run.log").write_text("".join(lines))


def test_front_end_inl_from_shaper_peaks(tmp_path):
    # 80, 1.6, 64, 8, 48 and 24 fC at 10 mV/fC, with the 48 fC peak 4.8 mV short of the line
    write_front_end_run(tmp_path, [1.1, 0.316, 0.94, 0.38, 0.7752, 0.54])
    figures = post.front_end(tmp_path)
    assert figures["height_80fc_mv"] == pytest.approx(800)
    assert figures["inl_pct_fs"] == pytest.approx(0.6)


def test_front_end_needs_every_peak(tmp_path):
    write_front_end_run(tmp_path, [1.1, 0.316, 0.94, 0.38, 0.7752])
    with pytest.raises(MeasurementError):
        post.front_end(tmp_path)
