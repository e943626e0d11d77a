import pytest

from sopulse import logic_power
from sopulse.measure import MeasurementError

ANNOTATION = "Annotated 896 pin activities.\nvcd           896\nunannotated     0\n"
POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.523417e-05 4.757675e-07 7.036848e-10 2.571065e-05  93.9%
Combinational        5.741251e-07 5.786947e-07 3.828800e-10 1.153203e-06   4.2%
Clock                3.836020e-07 1.393524e-07 1.220193e-11 5.229666e-07   1.9%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                2.619190e-05 1.193814e-06 1.098767e-09 2.738681e-05 100.0%
                            95.6%         4.4%         0.0%
"""


def test_total_power_is_the_total_row_not_a_group():
    assert logic_power.total_power_w(POWER) == pytest.approx(2.738681e-05)


def test_current_is_the_total_over_1p8_volts_in_milliamperes():
    assert logic_power.logic_idd_ma(ANNOTATION + POWER) == pytest.approx(2.738681e-05 / 1.8 * 1e3)
    assert logic_power.logic_idd_ma(ANNOTATION + POWER) == pytest.approx(0.015215, rel=1e-4)


@pytest.mark.parametrize("report", [
    "",
    POWER.replace("Total   ", "Totals  "),
    POWER.replace("2.738681e-05 100.0%", "nan 100.0%"),
    POWER + POWER,
    POWER.replace("2.738681e-05 100.0%", "5.477362e-05 100.0%"),
])
def test_total_power_fails_on_a_missing_garbled_repeated_or_inconsistent_row(report):
    with pytest.raises(MeasurementError):
        logic_power.total_power_w(report)


@pytest.mark.parametrize("annotation", [
    "",
    "vcd           880\nunannotated    16\n",
    "vcd             0\nunannotated     0\n",
    "vcd           896\n",
])
def test_current_needs_every_pin_annotated_from_the_dump(annotation):
    with pytest.raises(MeasurementError):
        logic_power.logic_idd_ma(annotation + POWER)


def test_report_power_fails_without_its_inputs(tmp_path):
    with pytest.raises(MeasurementError):
        logic_power.report_power(tmp_path / "logic.vcd", netlist=tmp_path / "gates.v", liberty=tmp_path / "tt.lib")


def power_folder(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    return tmp_path


def test_power_bench_adds_the_logic_to_the_analog_supply(tmp_path, monkeypatch):
    from sopulse import post
    monkeypatch.setattr(logic_power, "report_power", lambda vcd: ANNOTATION + POWER)
    folder = power_folder(tmp_path, "analog_idd_ma = 6.010000e-01\nidle_ma = 5.9e-01\nvalid_at = 1.46e-05\n")
    found = post.power(folder)
    assert found["analog_idd_ma"] == pytest.approx(0.601)
    assert found["logic_idd_ma"] == pytest.approx(0.015215, rel=1e-4)
    assert found["idd_ma"] == pytest.approx(0.601 + 0.015215, rel=1e-5)


@pytest.mark.parametrize("log", ["idle_ma = 5.9e-01\nvalid_at = 1.46e-05\n",
                                 "analog_idd_ma = 6.01e-01\nvalid_at = failed\n"])
def test_power_bench_fails_without_the_analog_figure_or_a_conversion(tmp_path, monkeypatch, log):
    from sopulse import post
    monkeypatch.setattr(logic_power, "report_power", lambda vcd: ANNOTATION + POWER)
    with pytest.raises(MeasurementError):
        post.power(power_folder(tmp_path, log))


def test_routed_netlist_needs_both_its_wires_and_its_constraints(tmp_path):
    for name in ("logic.vcd", "final.v", "tt.lib", "final.spef"):
        (tmp_path / name).write_text("")
    with pytest.raises(MeasurementError, match="both"):
        logic_power.report_power(tmp_path / "logic.vcd", netlist=tmp_path / "final.v", liberty=tmp_path / "tt.lib",
                                 spef=tmp_path / "final.spef")


def test_command_prints_the_current_of_the_report(monkeypatch, capsys):
    monkeypatch.setattr(logic_power, "report_power", lambda vcd, **options: ANNOTATION + POWER)
    assert logic_power.main(["logic.vcd", "--scope", "sar_ctrl_tb/dut"]) == 0
    assert "logic_idd_ma = 0.015215" in capsys.readouterr().out


def test_command_fails_on_an_unannotated_dump(monkeypatch, capsys):
    monkeypatch.setattr(logic_power, "report_power", lambda vcd, **options: "vcd 0\nunannotated 0\n" + POWER)
    assert logic_power.main(["logic.vcd"]) == 1
    assert capsys.readouterr().out.startswith("Error:")
