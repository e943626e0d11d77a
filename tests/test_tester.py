import re
import subprocess
import sys
from pathlib import Path

import pytest

from sopulse import tester, tester_log
from sopulse.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def run(capsys, path):
    status = tester.main([str(path)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def printed(out):
    return dict(re.findall(r"(?m)^(\w+) = (.*)$", out))


# Injection figures

def test_linear_set_gives_exact_gain_offset_and_no_inl(capsys):
    status, out, _ = run(capsys, CASES / "tester_linear.csv")
    assert status == 0
    figures = printed(out)
    assert float(figures["gain_codes_per_fc"]) == pytest.approx(10, rel=1e-9)
    assert float(figures["offset_codes"]) == pytest.approx(70, abs=1e-6)
    assert float(figures["inl_pct_fs"]) == pytest.approx(0, abs=1e-9)
    assert figures["steps"] == "5"


def test_charge_comes_from_the_nominal_injection_capacitor():
    assert tester.charge_fc(-0.8) == pytest.approx(80)
    assert tester.charge_fc(-0.016) == pytest.approx(1.6)


@pytest.mark.parametrize("name", ["tester_bowed_up.csv", "tester_bowed_down.csv"])
def test_inl_takes_the_largest_distance_of_either_sign(name):
    found = tester.figures(CASES / name)
    assert found["inl_pct_fs"] == pytest.approx(1.0, rel=1e-9)
    assert found["gain_codes_per_fc"] == pytest.approx(10, rel=1e-9)


def test_channel_codes_give_the_channel_line():
    charges = (80, 1.6, 64, 8, 56, 16, 48, 24, 40, 32)
    codes = (829, 87, 678, 147, 602, 222, 526, 298, 449, 373)
    steps = [(-charge / 100, code) for charge, code in zip(charges, codes)]
    found = tester.injection_figures(steps)
    assert found["gain_codes_per_fc"] == pytest.approx(742 / 78.4)
    assert found["offset_codes"] == pytest.approx(87 - 742 / 78.4 * 1.6)


# Code density

@pytest.mark.parametrize("name, worst, missing", [("tester_dnl_wide.csv", 1.5, [220]), ("tester_dnl_missing.csv", 1.0, [210])])
def test_dnl_finds_the_worst_code_inside_the_ends(name, worst, missing):
    found = tester.figures(CASES / name)
    assert found["dnl_lsb"] == pytest.approx(worst, rel=1e-12)
    assert found["missing_code_list"] == missing
    assert found["missing_codes"] == 1
    assert (found["ramp_first_code"], found["ramp_last_code"]) == (200, 230)


def test_flat_ramp_has_no_dnl():
    found = tester.code_density([5, 6, 6, 7, 7, 8, 8, 9])
    assert found["dnl_lsb"] == 0
    assert found["missing_codes"] == 0


def test_missing_codes_are_printed(capsys):
    _, out, _ = run(capsys, CASES / "tester_dnl_wide.csv")
    assert printed(out)["missing_code_list"] == "220"


@pytest.mark.parametrize("codes", [[], [4, 5, 5, 4], [4, 6]])
def test_ramp_without_inner_codes_fails(codes):
    with pytest.raises(MeasurementError):
        tester.code_density(codes)


# Shaping mode

@pytest.mark.parametrize("name, shaping, offset", [
    ("tester_standard.csv", "standard", 70),
    ("tester_short.csv", "short", 67),
    ("tester_linear.csv", "standard", 70),
])
def test_log_gives_its_shaping_mode_with_the_figures(capsys, name, shaping, offset):
    status, out, _ = run(capsys, CASES / name)
    assert status == 0
    figures = printed(out)
    assert figures["shaping"] == shaping
    assert float(figures["gain_codes_per_fc"]) == pytest.approx(10, rel=1e-9)
    assert float(figures["offset_codes"]) == pytest.approx(offset, abs=1e-6)


def test_format_one_log_has_no_shaping_line_and_reads_as_standard():
    text = (CASES / "tester_linear.csv").read_text()
    assert text.startswith("sopulse tester log,1\n") and "shaping" not in text
    assert tester.read_log(CASES / "tester_linear.csv").shaping == "standard"


def test_modes_differ_only_in_their_pedestal():
    standard = tester.figures(CASES / "tester_standard.csv")
    short = tester.figures(CASES / "tester_short.csv")
    assert short["gain_codes_per_fc"] == pytest.approx(standard["gain_codes_per_fc"], rel=1e-9)
    assert standard["offset_codes"] - short["offset_codes"] == pytest.approx(3, abs=1e-6)


HEAD = "shaping,short\n# written by tests/cases/make_tester_cases.py\ninjection,5\n"


@pytest.mark.parametrize("name, old, new, line, words", [
    ("tester_short.csv", "shaping,short", "shaping,fast", 2, "shaping 'fast' is neither 'standard' nor 'short'"),
    ("tester_short.csv", "shaping,short", "shaping,Short", 2, "neither"),
    ("tester_short.csv", "shaping,short", "shaping,", 2, "neither"),
    ("tester_short.csv", "shaping,short", "shaping,short\nshaping,short", 3,
     "second shaping line, after the one on line 2"),
    ("tester_short.csv", "ramp,79", "shaping,standard\nramp,79", 11, "after the one on line 2"),
    ("tester_short.csv", "\n110\n", "\nshaping,short\n", 50, "second shaping line"),
    ("tester_short.csv", HEAD, HEAD.replace("shaping,short\n", "") + "shaping,short\n", 4, "right after the format"),
    ("tester_short.csv", "shaping,short\n", "", 3, "expected the shaping line 'shaping,standard' or 'shaping,short'"),
    ("tester_short.csv", "sopulse tester log,2\nshaping,short", "shaping,short\nsopulse tester log,2", 1,
     "expected the format line"),
    ("tester_linear.csv", "sopulse tester log,1", "sopulse tester log,2", 3, "expected the shaping line"),
    ("tester_linear.csv", "sopulse tester log,1", "sopulse tester log,1\nshaping,standard", 2,
     "a shaping line needs the format line 'sopulse tester log,2'"),
])
def test_bad_shaping_line_is_refused_at_its_line(capsys, tmp_path, name, old, new, line, words):
    path = _variant(tmp_path, old, new, name)
    status, out, err = run(capsys, path)
    assert status != 0
    assert out == ""
    assert f"{path}:{line}:" in err and words in err


def test_comment_may_stand_before_the_shaping_line(tmp_path):
    path = _variant(tmp_path, "shaping,short", "# 25 C\nshaping,short", "tester_short.csv")
    assert tester.read_log(path).shaping == "short"


# Refused logs

@pytest.mark.parametrize("name, line, words", [
    ("tester_rising_step.csv", 7, "wrong sign"),
    ("tester_truncated.csv", 30, "not whole"),
    ("tester_garbled.csv", 8, "not a number"),
    ("tester_zero_step.csv", 7, "does not move (a step of 0 V), so the step injects no charge"),
    ("tester_latin1.csv", 3, "not UTF-8 (byte 0xb0"),
    ("tester_random_bytes.csv", 1, "not UTF-8 (byte 0x85"),
])
def test_bad_log_is_refused_at_its_line(capsys, name, line, words):
    path = CASES / name
    before = path.read_bytes(), path.stat().st_mtime_ns
    status, out, err = run(capsys, path)
    assert status != 0
    assert out == ""
    assert f"{path}:{line}:" in err and words in err
    assert (path.read_bytes(), path.stat().st_mtime_ns) == before


@pytest.mark.parametrize("step", ["-0.000000", "0.000000", "0", "-0e3"])
def test_zero_step_is_not_called_a_rise(capsys, tmp_path, step):
    path = _variant(tmp_path, "3,-0.016000,86", f"3,{step},86")
    status, out, err = run(capsys, path)
    assert status != 0 and out == ""
    assert f"{path}:7:" in err and "injects no charge" in err
    assert "rises" not in err and "-0 V" not in err


def test_binary_log_gives_no_traceback():
    path = CASES / "tester_random_bytes.csv"
    result = subprocess.run([sys.executable, "-m", "sopulse.tester", path], capture_output=True, text=True,
                            cwd=Path(__file__).parents[1])
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith(f"Error: {path}:1: ") and "Traceback" not in result.stderr


def test_bench_log_refuses_a_binary_ramp_file(tmp_path):
    folder = _bench_folder(tmp_path, [-0.08], [147])
    with pytest.raises(MeasurementError, match="not UTF-8"):
        tester_log.bench_log(folder, CASES / "tester_random_bytes.csv")


def _variant(tmp_path, old, new, name="tester_linear.csv"):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / "variant.csv"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, line", [
    ("sopulse tester log,1", "sopulse tester log,3", 1),
    ("sopulse tester log,1", "# comment\nsopulse tester log,1", 2),
    ("injection,5", "injection,five", 3),
    ("injection,5", "injection,6", 10),
    ("1,-0.080000,150", "1,-0.080000", 5),
    ("1,-0.080000,150", "1,-0.080000,150,0", 5),
    ("1,-0.080000,150", "2,-0.080000,150", 5),
    ("2,-0.800000,870", "2,-0.800000,1023", 6),
    ("2,-0.800000,870", "2,-1.200000,870", 6),
    ("3,-0.016000,86", "3,0.000000,86", 7),
    ("3,-0.016000,86", "3,nan,86", 7),
    ("3,-0.016000,86", "", 7),
    ("3,-0.016000,86", "3,-0.016000,8_6", 7),
    ("3,-0.016000,86", "3,-0.01_6,86", 7),
    ("step,inj_step_v,code", "step,code", 4),
    ("ramp,79", "ramp,0", 10),
    ("ramp,79", "ramp,80", 91),
    ("\n105\n", "\n1o5\n", 29),
    ("\n105\n", "\n1050\n", 29),
    ("\nend\n", "\n", 90),
    ("\nend\n", "\nend\n120\n", 92),
])
def test_garbled_or_short_log_is_refused(capsys, tmp_path, old, new, line):
    path = _variant(tmp_path, old, new)
    status, out, err = run(capsys, path)
    assert status != 0
    assert out == ""
    assert f"{path}:{line}:" in err


def test_missing_log_fails(capsys, tmp_path):
    status, out, err = run(capsys, tmp_path / "none.csv")
    assert status != 0 and out == "" and "none.csv" in err


def test_folder_given_as_log_is_called_a_folder(capsys):
    status, out, err = run(capsys, CASES)
    assert status != 0 and out == ""
    assert "is a folder, not a log file" in err and "no such file" not in err


def test_log_whose_codes_fall_with_charge_is_refused(capsys, tmp_path):
    path = tmp_path / "falling.csv"
    tester.write_log(path, [(-0.016, 800), (-0.4, 500), (-0.8, 100)], [1, 2, 3])
    status, out, err = run(capsys, path)
    assert status != 0 and out == "" and str(path) in err
    assert "fall with charge" in err


def test_log_whose_codes_do_not_change_is_not_said_to_fall(capsys):
    status, out, err = run(capsys, CASES / "tester_flat_codes.csv")
    assert status != 0 and out == ""
    assert "do not change with charge" in err and "fall" not in err


# Writing

@pytest.mark.parametrize("shaping", ["standard", "short"])
def test_written_log_reads_back(tmp_path, shaping):
    path = tmp_path / "log.csv"
    steps = [(-0.08, 147), (-0.8, 829), (-0.016, 87)]
    tester.write_log(path, steps, [3, 4, 4, 5], ["a note"], shaping)
    assert path.read_text().startswith(f"sopulse tester log,2\nshaping,{shaping}\n# a note\n")
    read, ramp, mode = tester.read_log(path)
    assert [(step, code) for step, code, _ in read] == steps
    assert ramp == [3, 4, 4, 5]
    assert mode == shaping


def test_written_log_is_standard_unless_told():
    assert tester.format_log([(-0.08, 147), (-0.8, 829)], [3, 4, 5]).splitlines()[1] == "shaping,standard"


def test_log_of_an_unknown_mode_is_not_written():
    with pytest.raises(ValueError, match="long"):
        tester.format_log([(-0.08, 147), (-0.8, 829)], [3, 4, 5], shaping="long")


def _eprint(codes):
    names = "\n".join(["xchannel.valid_d"] + [f"xchannel.code{bit}_d" for bit in range(9, -1, -1)])
    rows = []
    for index, code in enumerate(codes):
        bits = " ".join(f"{int(bit)}s" for bit in f"{code:010b}")
        rows += [f"{index * 1e-5 + 9e-6:e} 1s {bits}", f"{index * 1e-5 + 9.1e-6:e} 0s {bits}"]
    return f"Time or Step\n{names}\n\n0.000000e+00 0s {' '.join(['0s'] * 10)}\n" + "\n".join(rows) + "\n"


def _bench_folder(tmp_path, steps, codes, shaping=(0, 0)):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "codes.txt").write_text(_eprint(codes))
    lines = [f"step{index}_v = {step:e}" for index, step in enumerate(steps, 1)]
    low, high = shaping
    lines += [f"shaping_low_v       =  {low:e} at=  1.0e-05", f"shaping_high_v      =  {high:e} at=  2.0e-05",
              "supply_v            =  1.799100e+00"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def test_bench_log_joins_steps_codes_and_ramp(tmp_path):
    folder = _bench_folder(tmp_path, [-0.08, -0.8, -0.016], [147, 829, 87])
    ramp = tmp_path / "ramp.txt"
    ramp.write_text("# model\n3\n4\n4\n5\n")
    log = tmp_path / "tester.csv"
    assert tester_log.main([str(folder), str(ramp), str(log)]) == 0
    steps, codes, shaping = tester.read_log(log)
    assert [(step, code) for step, code, _ in steps] == [(-0.08, 147), (-0.8, 829), (-0.016, 87)]
    assert codes == [3, 4, 4, 5]
    assert shaping == "standard"


@pytest.mark.parametrize("levels, shaping", [((0, 0), "standard"), ((0, 0.05), "standard"), ((1.8, 1.8), "short")])
def test_bench_log_says_the_mode_held_on_the_pin(tmp_path, levels, shaping):
    folder = _bench_folder(tmp_path, [-0.08, -0.8], [147, 829], levels)
    text = tester_log.bench_log(folder, CASES / "tester_linear.csv")
    assert text.splitlines()[1] == f"shaping,{shaping}"
    assert tester.read_log(tmp_path / "x.csv", text).shaping == shaping


@pytest.mark.parametrize("levels", [(0, 1.8), (0.9, 0.9), (1.5, 1.8)])
def test_bench_log_refuses_a_pin_between_modes(tmp_path, levels):
    folder = _bench_folder(tmp_path, [-0.08], [147], levels)
    with pytest.raises(MeasurementError, match="no single shaping mode"):
        tester_log.bench_log(folder, CASES / "tester_linear.csv")


@pytest.mark.parametrize("name", ["shaping_low_v", "shaping_high_v", "supply_v"])
def test_bench_log_needs_every_level_of_the_pin(tmp_path, name):
    folder = _bench_folder(tmp_path, [-0.08], [147])
    log = folder / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True) if not line.startswith(name)))
    with pytest.raises(MeasurementError, match=name):
        tester_log.bench_log(folder, CASES / "tester_linear.csv")


def test_deck_measures_what_the_log_reads():
    deck = (Path(__file__).parents[1] / "benches" / "tester_log.sp").read_text()
    saved = re.search(r"(?m)^save (.*)$", deck)[1].split()
    for name in ("shaping_low_v", "shaping_high_v", "supply_v"):
        measure = re.search(rf"(?m)^meas tran {name} .*$", deck)[0]
        assert set(re.findall(r"v\(\w+\)", measure)) <= set(saved)
    assert "v(short_shaping)" in saved
    assert re.search(r"(?m)^\.param short_mode=0$", deck)
    assert re.search(r"(?m)^VSHORT SHORT_SRC 0 \{short_mode\*vdd\}$", deck)
    printed_steps = re.search(r"(?m)^print (step.*)$", deck)[1].split()
    assert printed_steps == [f"step{index}_v" for index in range(1, len(printed_steps) + 1)]


def test_first_step_leaves_time_for_the_mode_reset():
    deck = (Path(__file__).parents[1] / "benches" / "tester_log.sp").read_text()
    trigger = re.search(r"(?m)^VTRIG TRIG_SRC 0 PWL\(0 0\n\+ (\S+)u 0 (\S+)u \{vdd\}", deck)
    assert float(trigger[2]) >= 5
    injection = re.search(r"(?m)^VINJ INJ_SRC 0 PWL\(0 1\.0\n\+ (\S+)u 1\.0 (\S+)u", deck)
    assert float(injection[1]) >= 5


def test_bench_log_takes_the_ramp_section_of_a_log(tmp_path):
    folder = _bench_folder(tmp_path, [-0.08, -0.8], [147, 829])
    text = tester_log.bench_log(folder, CASES / "tester_dnl_wide.csv")
    assert tester.read_log(tmp_path / "x.csv", text).ramp == tester.read_log(CASES / "tester_dnl_wide.csv").ramp


@pytest.mark.parametrize("steps, codes, ramp", [
    ([-0.08, -0.8], [147], "3\n4\n5\n"),
    ([-0.08], [147, 829], "3\n4\n5\n"),
    ([-0.08], [147], "3\nfour\n5\n"),
    ([-0.08], [147], "# nothing\n"),
])
def test_bench_log_with_a_missing_or_garbled_part_fails(tmp_path, steps, codes, ramp):
    folder = _bench_folder(tmp_path, steps, codes)
    (tmp_path / "ramp.txt").write_text(ramp)
    with pytest.raises(MeasurementError):
        tester_log.bench_log(folder, tmp_path / "ramp.txt")


def test_bench_log_without_a_listing_fails(tmp_path):
    folder = _bench_folder(tmp_path, [-0.08], [147])
    (folder / "codes.txt").unlink()
    with pytest.raises(MeasurementError):
        tester_log.bench_log(folder, CASES / "tester_linear.csv")


def test_committed_cases_are_what_their_script_writes(tmp_path):
    subprocess.run([sys.executable, CASES / "make_tester_cases.py", tmp_path], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written == sorted(path.name for path in CASES.glob("tester_*.csv"))
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes()
