import numpy as np
import pytest

from sopulse import adc_model, blocks, decks
from sopulse.blocks import SimulationError
from sopulse.measure import MeasurementError
from sopulse.model import Converter

LOG = """\
Circuit: sopulse dac bit weights on the loaded top plate
Note: Dynamic gmin stepping completed
before9_v           =  5.438717e-01
after9_v            =  1.118002e+00
Reference value :  8.00000e-01
balance_v = 8.2982845268e-01
"""


# ngspice logs
def test_figures_read_measures_and_prints():
    found = blocks.figures(LOG)
    assert found["before9_v"] == 5.438717e-01
    assert found["after9_v"] == 1.118002
    assert found["balance_v"] == 8.2982845268e-01
    assert "reference" not in found


def test_a_missing_figure_is_an_error():
    with pytest.raises(SimulationError, match="after8_v"):
        blocks.need(blocks.figures(LOG), ["after9_v", "after8_v"], "dac_weights.sp")


def test_error_lines_are_found():
    assert blocks.failures(LOG) == []
    assert blocks.failures(LOG + "Error: RHS \"onoise_total\" invalid\n")
    assert blocks.failures(LOG + "meas tran after3_v failed!\n")
    assert blocks.failures(LOG + "doAnalyses: TRAN:  Timestep too small\n")


# Weights from the carry steps
def test_binary_steps_give_binary_weights():
    steps = np.ones(10)
    assert blocks.weights_from_steps(steps) == pytest.approx(2.0 ** np.arange(10))


def test_a_heavy_carry_step_adds_to_its_bit_and_every_bit_over_it():
    steps = np.ones(10)
    steps[5] = 2.0
    weights = blocks.weights_from_steps(steps)
    assert weights[:5] == pytest.approx([1, 2, 4, 8, 16])
    assert weights[5] == pytest.approx(33)
    assert weights[6] == pytest.approx(1 + 63 + 1)
    # Each carry step comes back as the weight less every weight under it.
    assert weights - np.concatenate(([0], np.cumsum(weights)[:-1])) == pytest.approx(steps)


def test_garbled_steps_are_refused():
    with pytest.raises(MeasurementError):
        blocks.weights_from_steps(np.ones(9))
    with pytest.raises(MeasurementError):
        blocks.weights_from_steps(np.append(np.ones(9), np.nan))


def test_carry_state_raises_one_plate_and_lowers_those_under_it():
    assert blocks.carry_state(9, False) == {9: 0, **{plate: 1 for plate in range(9)}}
    assert blocks.carry_state(9, True) == {9: 1, **{plate: 0 for plate in range(9)}}
    before, after = blocks.carry_state(5, False), blocks.carry_state(5, True)
    assert [before[plate] for plate in range(9, -1, -1)] == [0, 1, 1, 1, 0, 1, 1, 1, 1, 1]
    assert [after[plate] for plate in range(9, -1, -1)] == [0, 1, 1, 1, 1, 0, 0, 0, 0, 0]
    assert blocks.carry_state(0, False)[0] == 0 and blocks.carry_state(0, True)[0] == 1


def pwl_levels(deck, source, times):
    line = next(text for text in deck.splitlines() if text.startswith(source + " "))
    values = [float(value) for value in line[line.index("(") + 1:-1].split()]
    return np.interp(times, values[0::2], values[1::2])


def test_weights_deck_raises_each_plate_in_its_own_slot_while_those_under_it_fall():
    deck = blocks.weights_deck(1.8, 1.2)
    slot = 9 - 5
    edge = slot * blocks.SLOT + blocks.STEP
    times = [edge - 1e-9, edge + 2 * blocks.EDGE]
    assert pwl_levels(deck, "VD5", times).tolist() == [0, 1.8]
    assert pwl_levels(deck, "VD4", times).tolist() == [1.8, 0]
    assert pwl_levels(deck, "VD6", times).tolist() == [1.8, 1.8]
    assert pwl_levels(deck, "VD9", times).tolist() == [0, 0]
    # The ramp gate is open from before the step until the top plate is read after it.
    window = [slot * blocks.SLOT + blocks.BEFORE[0], edge, slot * blocks.SLOT + blocks.AFTER[1]]
    assert pwl_levels(deck, "VSEL", window).tolist() == [0, 0, 0]
    assert pwl_levels(deck, "VSEL", [slot * blocks.SLOT + 10e-9]).tolist() == [1.8]
    assert f"before5_v avg v(hold) from={slot * blocks.SLOT + blocks.BEFORE[0]:.4e}" in deck
    assert blocks.BEFORE[1] < blocks.STEP < blocks.AFTER[0] < blocks.AFTER[1] < blocks.SLOT


# Comparator threshold
def clocked_record(threshold, hysteresis=0.0, flip_back=None, start=0.83 - 2.5e-3, stop=0.83 + 2.5e-3):
    """A rising hold ramp, a 10 MHz clock high from 50 ns into each period, and an output that follows it."""
    time = np.arange(0, 3e-6, 0.5e-9)
    hold = np.interp(time, [0, 3e-6], [start, stop])
    clock = np.where((time % 100e-9) >= 50e-9, 1.8, 0.0)
    output = np.zeros_like(time)
    state = 0.0
    for index in range(1, time.size):
        if clock[index] > 0.9 >= clock[index - 1]:
            state = 1.8 if hold[index] > threshold else 0.0
            if flip_back is not None and abs(hold[index] - flip_back) < 0.1e-3:
                state = 1.8 - state
        output[index] = state
    return time, hold, clock, output


def test_threshold_lies_between_the_last_low_and_the_first_high_decision():
    levels, results = blocks.decisions(*clocked_record(0.8307), 1.8)
    threshold = blocks.threshold_from_decisions(levels, results)
    assert threshold == pytest.approx(0.8307, abs=0.1e-3)
    levels, results = blocks.decisions(*clocked_record(0.8293), 1.8)
    assert blocks.threshold_from_decisions(levels, results) == pytest.approx(0.8293, abs=0.1e-3)


def test_decisions_before_the_start_are_left_out():
    time, hold, clock, output = clocked_record(0.8307)
    levels, _ = blocks.decisions(time, hold, clock, output, 1.8, start=1e-6)
    assert levels.min() > np.interp(1e-6, time, hold)


def test_a_comparator_that_flips_back_is_refused():
    levels, results = blocks.decisions(*clocked_record(0.8300, flip_back=0.8310), 1.8)
    with pytest.raises(MeasurementError, match="once"):
        blocks.threshold_from_decisions(levels, results)


def test_a_threshold_outside_the_ramp_is_refused():
    for threshold in (0.82, 0.84):
        levels, results = blocks.decisions(*clocked_record(threshold), 1.8)
        with pytest.raises(MeasurementError, match="outside"):
            blocks.threshold_from_decisions(levels, results)


def test_a_falling_ramp_is_refused():
    levels, results = blocks.decisions(*clocked_record(0.8300, start=0.8325, stop=0.8275), 1.8)
    with pytest.raises(MeasurementError):
        blocks.threshold_from_decisions(levels, results)


def test_a_garbled_record_is_refused():
    time, hold, clock, output = clocked_record(0.83)
    with pytest.raises(MeasurementError):
        blocks.decisions(time[:-1], hold, clock, output, 1.8)
    with pytest.raises(MeasurementError):
        blocks.decisions(time, np.where(time > 1e-6, np.nan, hold), clock, output, 1.8)
    with pytest.raises(MeasurementError):
        blocks.threshold_from_decisions([0.83], [True])


def test_columns_are_read_by_name(tmp_path):
    path = tmp_path / "threshold.txt"
    path.write_text(" time v(hold) v(clk)\n 0 0.8 0\n 1e-9 0.81 1.8\n")
    time, clock = blocks.read_columns(path, ["time", "v(clk)"])
    assert time.tolist() == [0, 1e-9] and clock.tolist() == [0, 1.8]
    with pytest.raises(SimulationError, match="v\\(cmp\\)"):
        blocks.read_columns(path, ["v(cmp)"])
    path.write_text(" time v(hold)\n 0 0.8\n 1e-9 garbled\n")
    with pytest.raises(SimulationError):
        blocks.read_columns(path, ["time"])
    with pytest.raises(SimulationError, match="missing"):
        blocks.read_columns(tmp_path / "absent.txt", ["time"])


# Runner
@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8 vref=1.2\n")
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREF", "1.2")
    return tmp_path


def test_a_deck_that_runs_gives_its_figures(signoff_files):
    body = "V1 A 0 {vref}\nR1 A B 1k\nR2 B 0 3k\n.control\nop\nlet tap_v = v(b)\nprint tap_v\n.endc"
    log = blocks.run_deck(signoff_files, "divider", "Divider", body)
    assert blocks.figures(log)["tap_v"] == pytest.approx(0.9)
    assert (signoff_files / "divider.log").is_file()


def test_the_corner_supply_wins_over_a_bench_default(signoff_files):
    (signoff_files / "header.spice").write_text(".param vdd=1.7\n.param vref=1.2\n.temp 85\n")
    body = ".param vdd=1.8 vref=1.1\nV1 A 0 {vdd}\nV2 B 0 {vref}\nR1 A 0 1k\nR2 B 0 1k\n" \
           ".control\nop\nlet supply_v = v(a)\nlet reference_v = v(b)\nprint supply_v reference_v\n.endc"
    found = blocks.figures(blocks.run_deck(signoff_files, "defaults", "Defaults", body))
    assert found["supply_v"] == pytest.approx(1.7)
    assert found["reference_v"] == pytest.approx(1.2)


def test_corner_parameters_only_for_names_the_body_redefines():
    header = ".param MC_MM_SWITCH=0\n.param vdd=1.9\n.param vref=1.2\n"
    assert blocks.corner_parameters(header, ".param vdd=1.8\nR1 a 0 1k") == ".param vdd=1.9"
    assert blocks.corner_parameters(header, "R1 a 0 1k") == ""


def test_a_deck_that_fails_raises(signoff_files):
    body = "V1 A 0 1\nX1 A 0 nokit_device\n.control\nop\nprint v(a)\n.endc"
    with pytest.raises(SimulationError):
        blocks.run_deck(signoff_files, "broken", "Broken", body)


def test_runs_outside_signoff_are_refused(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        blocks.run_deck(tmp_path, "any", "Any", "")


def test_figures_of_an_ideal_converter():
    found = adc_model.converter_figures(Converter.ideal(1.12e-3), seed=1)
    assert found["dnl_lsb"] == pytest.approx(0, abs=0.005)
    assert found["missing_codes"] == 0
    assert found["sndr_db"] == pytest.approx(61.96, abs=0.1)


def test_bench_exits_non_zero_when_a_simulation_fails(signoff_files, capsys):
    # The netlist holds none of the cells, so the weight run fails.
    assert adc_model.main() == 1
    assert "adc_model:" in capsys.readouterr().err


def test_short_mode_needs_a_deck_that_reads_it(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(MeasurementError, match="short_mode"):
        decks.run("benches/channel.sp", tmp_path / "run", short_mode=True)
