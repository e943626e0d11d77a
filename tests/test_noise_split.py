import pytest

from rawfiles import every_group, rawfile
from sopulse import noise_split, post
from sopulse.measure import MeasurementError

# 3, 4 and 12 uV from three devices, 13 uV in all
DEVICES = {
    "onoise_total": 13e-6,
    "onoise_total.m.xshaper.xota2.xm1.msky130_fd_pr__pfet_01v8_lvt": 3e-6,
    "onoise_total.m.xshaper.xota2.xm1.msky130_fd_pr__pfet_01v8_lvt.id": 2.9e-6,
    "onoise_total.m.xshaper.xota2.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf": 0.7e-6,
    "onoise_total_r.xshaper.xota2.xrz.rbody": 4e-6,
    "onoise_total_r.xshaper.xota2.xrz.rbody_thermal": 4e-6,
    "onoise_total_rshot": 12e-6,
    "onoise_total_rshot_thermal": 12e-6,
}

GROUPS = (("ota2", ("xshaper.xota2.",)), ("shot", ("rshot",)))


def test_rawfile_reads_back():
    vectors = noise_split.read_ascii_raw(rawfile(DEVICES))
    assert vectors == pytest.approx(DEVICES)


def test_parts_are_not_counted_twice():
    devices, total = noise_split.device_noise(DEVICES)
    assert total == 13e-6
    assert devices == {
        "xshaper.xota2.xm1.msky130_fd_pr__pfet_01v8_lvt": 3e-6,
        "xshaper.xota2.xrz.rbody": 4e-6,
        "rshot": 12e-6,
    }


def test_groups_in_electrons():
    devices, _ = noise_split.device_noise(DEVICES)
    # 5 uV and 12 uV at 10 mV/fC
    shares = noise_split.group_electrons(devices, 10e-3, GROUPS)
    assert shares["ota2"] == pytest.approx(0.5e-3 * 6241.509074)
    assert shares["shot"] == pytest.approx(1.2e-3 * 6241.509074)


def test_missing_group_fails():
    devices, _ = noise_split.device_noise(DEVICES)
    with pytest.raises(MeasurementError, match="t_network"):
        noise_split.group_electrons(devices, 10e-3, GROUPS + (("t_network", ("xshaper.xlowpass.xra.",)),))


def test_parts_that_miss_the_total_fail():
    vectors = dict(DEVICES)
    del vectors["onoise_total_rshot"]
    del vectors["onoise_total_rshot_thermal"]
    with pytest.raises(MeasurementError):
        noise_split.device_noise(vectors)
    with pytest.raises(MeasurementError):
        noise_split.device_noise({"onoise_total.m.xcsa.xm1.msky130_fd_pr__nfet_01v8": 1e-6})


def test_noise_figures_fail_without_the_device_list(tmp_path):
    (tmp_path / "noise_spectrum.txt").write_text("1e3 1e-7\n1e6 1e-7\n")
    (tmp_path / "run.log").write_text("gain_v_per_fc = 1.0e-02\n")
    with pytest.raises(MeasurementError, match="noise_parts.raw"):
        post.noise(tmp_path)
    (tmp_path / "noise_parts.raw").write_text(rawfile(DEVICES))
    with pytest.raises(MeasurementError, match="csa"):
        post.noise(tmp_path)
    assert post.main(["noise", str(tmp_path)]) == 1


def test_noise_figures_of_a_whole_plot(tmp_path):
    (tmp_path / "noise_spectrum.txt").write_text("1e3 1e-7\n1e6 1e-7\n")
    (tmp_path / "run.log").write_text("gain_v_per_fc = 1.0e-02\n")
    (tmp_path / "noise_parts.raw").write_text(rawfile(every_group()))
    figures = post.noise(tmp_path)
    assert figures["ota2_e"] == pytest.approx(0.1e-3 * 6241.509074, rel=1e-5)
    assert {f"{name}_e" for name, _ in noise_split.GROUPS} < set(figures)
