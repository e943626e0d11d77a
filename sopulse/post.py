"""Figures printed after the whole-channel benches, from the files each run leaves in its folder.

Run as: python3 -m sopulse.post BENCH [FOLDER]; FOLDER defaults to $SIGNOFF_DIR.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import events, logic_power, measure, noise_split

FULL_SCALE_FC = 80.0
CHANNEL_CHARGES_FC = (80, 1.6, 64, 8, 56, 16, 48, 24, 40, 32)
LINEARITY_CHARGES_FC = (80, 1.6, 48, 24, 32)
OFFSET_CHARGES_FC = (1.6, 80)
FRONT_END_CHARGES_FC = (80, 1.6, 64, 8, 48, 24)
SHAPES = ("fast_triangle", "slow_triangle", "square")


def _strobes(folder):
    path = folder / "codes.txt"
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing: the deck did not list the logic's results")
    return events.strobed_codes(path.read_text())


def _codes(folder, count):
    path = folder / "codes.txt"
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing: the deck did not list the logic's results")
    found = events.strobed_codes(path.read_text())
    if len(found) != count:
        raise measure.MeasurementError(f"{count} conversions were expected and {len(found)} were strobed")
    return [code for _, code in found]


def convert(folder):
    empty, full, small = _codes(folder, 3)
    return {
        "code_empty": empty,
        "code_80fc": full,
        "code_1p6fc": small,
        "small_step_codes": small - empty,
        "codes_ordered": measure.codes_ordered([1.6, 80], [small, full]),
    }


def _charge_codes(charges, codes):
    return {f"code_{str(charge).replace('.', 'p')}fc": code for charge, code in zip(charges, codes)}


def _linearity(folder, charges):
    codes = _codes(folder, len(charges))
    figures = _charge_codes(charges, codes)
    figures["codes_ordered"] = measure.codes_ordered(charges, codes)
    figures["inl_pct_fs"] = measure.inl_pct_fs(charges, codes, FULL_SCALE_FC)
    return figures


def channel(folder):
    return _linearity(folder, CHANNEL_CHARGES_FC)


def linearity(folder):
    return _linearity(folder, LINEARITY_CHARGES_FC)


def offsets(folder):
    codes = _codes(folder, len(OFFSET_CHARGES_FC))
    return _charge_codes(OFFSET_CHARGES_FC, codes)


def _shapes(codes):
    figures = {f"code_{shape}": code for shape, code in zip(SHAPES, codes)}
    figures["spread_lsb"] = measure.spread_lsb(codes)
    return figures


def shapes(folder):
    return _shapes(_codes(folder, len(SHAPES)))


def _pileup_flags(folder):
    """PILEUP at each VALID strobe, from the deck's listing of VALID and PILEUP."""
    path = folder / "pileup.txt"
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing: the deck did not list the pile-up flag")
    return events.strobed_codes(path.read_text())


# Short-mode channel bench: 48 fC first after the change to the short mode, the ten charges, the three shapes,
# then 24 fC first after the change back to the standard mode and 24 fC again 12 us later
def channel_short(folder):
    codes = _codes(folder, 1 + len(CHANNEL_CHARGES_FC) + len(SHAPES) + 2)
    first_short, charges, shaped, (first_standard, later_standard) = (
        codes[0], codes[1:11], codes[11:14], codes[14:16])
    figures = {"code_first_short_48fc": first_short, "code_first_standard_24fc": first_standard,
               "code_later_standard_24fc": later_standard}
    figures |= _charge_codes(CHANNEL_CHARGES_FC, charges)
    figures["codes_ordered"] = measure.codes_ordered(CHANNEL_CHARGES_FC, charges)
    figures["inl_pct_fs"] = measure.inl_pct_fs(CHANNEL_CHARGES_FC, charges, FULL_SCALE_FC)
    figures |= _shapes(shaped)
    later_short = charges[CHANNEL_CHARGES_FC.index(48)]
    figures["mode_change_error_lsb"] = max(abs(first_short - later_short), abs(first_standard - later_standard))
    figures["pileup_flags"] = sum(flag for _, flag in _pileup_flags(folder))
    figures["analog_idd_ma"] = _printed(folder, "analog_idd_ma")
    return figures


def _printed(folder, name):
    """A figure that the deck itself printed in its log."""
    path = folder / "run.log"
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", path.read_text())
    if len(found) != 1:
        raise measure.MeasurementError(f"{name} was printed {len(found)} times in {path}, not once")
    try:
        return float(found[0])
    except ValueError:
        raise measure.MeasurementError(f"{name} = {found[0]} is not a number") from None


def baseline(folder):
    before, peak, after, early = (_printed(folder, name) for name in ("base_v", "top_v", "late_v", "early_v"))
    offset_mv = (_printed(folder, "sum1_v") - _printed(folder, "csa_in_v")) * 1e3
    return {"error_pct_fs": measure.baseline_error_pct(before, after, peak),
            "error_4us_pct_fs": measure.baseline_error_pct(before, early, peak),
            "tail_pct_fs": measure.baseline_tail_pct(before, after, peak),
            "tail_4us_pct_fs": measure.baseline_tail_pct(before, early, peak),
            "sum1_offset_mv": offset_mv}


def noise(folder):
    path = folder / "noise_spectrum.txt"
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing: the deck did not write its noise density")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasurementError(f"{path} is not a table of numbers: {error}") from None
    if table.shape[1] != 2:
        raise measure.MeasurementError(f"{path} needs two columns, frequency and density, not {table.shape[1]}")
    gain = _printed(folder, "gain_v_per_fc")
    figures = {"enc_e": measure.enc_electrons(table[:, 0], table[:, 1], gain)}

    parts = folder / "noise_parts.raw"
    if not parts.is_file():
        raise measure.MeasurementError(f"{parts} is missing: the deck did not write the noise of each device")
    devices, _ = noise_split.device_noise(noise_split.read_ascii_raw(parts.read_text()))
    shares = noise_split.group_electrons(devices, gain)
    return figures | {f"{name}_e": value for name, value in shares.items()}


def front_end(folder):
    heights = [_printed(folder, f"peak{index}_v") - _printed(folder, f"base{index}_v") for index in range(len(FRONT_END_CHARGES_FC))]
    figures = {f"height_{str(charge).replace('.', 'p')}fc_mv": height * 1e3 for charge, height in zip(FRONT_END_CHARGES_FC, heights)}
    figures["inl_pct_fs"] = measure.inl_pct_fs(FRONT_END_CHARGES_FC, heights, FULL_SCALE_FC)
    return figures


# Conversions the sequence bench expects, by the window in which each one is strobed (us); the first in a window counts
SEQUENCE = {"reference": (4, 12), "first": (12, 22), "after_ignored": (22, 26.5), "long_trigger": (26.5, 34.5),
            "over_busy": (34.5, 46.5), "piled_up": (46.5, 58), "short_pair": (58, 63), "short_first": (63, 66.6),
            "short_on_tail": (66.6, 69.5)}
# Events that must carry PILEUP: a second trigger in the wait or just after the isolation, or a trigger within the
# mode's settling time (6 us, 4 us short) of the last accepted one
SEQUENCE_PILED_UP = ("long_trigger", "piled_up", "short_pair", "short_on_tail")


def sequence(folder):
    found = _strobes(folder)
    figures = {"conversions": len(found), "extra_conversions": len(found) - len(SEQUENCE)}
    figures |= {f"code_{name}": code for name, code in _windowed(found, SEQUENCE).items()}
    figures["pileup_error_lsb"] = abs(figures["code_after_ignored"] - figures["code_reference"])
    flags = _pileup_flags(folder)
    expected = _windowed(flags, {name: SEQUENCE[name] for name in SEQUENCE_PILED_UP})
    figures["pileup_missed"] = sum(1 - flag for flag in expected.values())
    figures["pileup_false"] = sum(flag for _, flag in flags) - sum(expected.values())
    return figures


# Conversions of the test-path bench (us): sensor charges, injection, three ramp levels, a small injection,
# then 1.6 fC from the sensor once INJ is back at rest
TEST_PATHS = {"small": (4, 10), "sensor_low": (10, 16), "sensor_high": (16, 22), "injection": (22, 27),
              "ramp_low": (29, 35), "ramp_mid": (35, 41), "ramp_high": (41, 46), "injection_after_ramp": (48, 53),
              "small_after_return": (112, 117)}
SENSOR_FC = {"small": 1.6, "sensor_low": 32.0, "sensor_high": 48.0}
RAMP_LEVELS_V = (0.35, 0.85, 1.30)


def _windowed(found, windows):
    codes = {}
    for name, (start, stop) in windows.items():
        inside = [code for time, code in found if start <= time * 1e6 < stop]
        if not inside:
            raise measure.MeasurementError(f"no conversion between {start} and {stop} us")
        codes[name] = inside[0]
    return codes


def _line(codes, low, high):
    """Code as a function of charge along the sensor's codes of two charges."""
    slope = (codes[high] - codes[low]) / (SENSOR_FC[high] - SENSOR_FC[low])
    if slope <= 0:
        raise measure.MeasurementError("the sensor codes do not rise with charge")
    return lambda charge: codes[low] + slope * (charge - SENSOR_FC[low])


def test_paths(folder):
    found = _strobes(folder)
    codes = _windowed(found, TEST_PATHS)
    figures = {"conversions": len(found), **{f"code_{name}": code for name, code in codes.items()}}
    large = _line(codes, "sensor_low", "sensor_high")
    small = _line(codes, "small", "sensor_low")
    figures["injection_error_lsb"] = abs(codes["injection"] - large(_printed(folder, "injected_fc")))
    figures["injection_after_ramp_error_lsb"] = abs(codes["injection_after_ramp"] - small(_printed(folder, "injected_small_fc")))
    figures["small_after_return_error_lsb"] = abs(codes["small_after_return"] - codes["small"])
    gaps = [abs(_printed(folder, f"ramp_{level}_gap_v")) for level in ("low", "mid", "high")]
    figures["ramp_settle_mv"] = max(gaps) * 1e3
    low, mid, high = RAMP_LEVELS_V
    line = codes["ramp_low"] + (codes["ramp_high"] - codes["ramp_low"]) * (mid - low) / (high - low)
    figures["ramp_mid_error_lsb"] = codes["ramp_mid"] - line
    return figures


def power(folder):
    # The gate netlist must have converted the event, or its activity is not the sequence's. Both the measure
    # and the deck's print give valid_at.
    log = folder / "run.log"
    strobes = re.findall(r"(?m)^valid_at\s*=\s*(\S+)", log.read_text()) if log.is_file() else []
    if not strobes or not all(re.fullmatch(r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?", strobe) for strobe in strobes):
        raise measure.MeasurementError("the logic strobed no code in the power run")
    analog = _printed(folder, "analog_idd_ma")
    logic = logic_power.logic_idd_ma(logic_power.report_power(folder / "logic.vcd"))
    return {"idd_ma": analog + logic, "analog_idd_ma": analog, "logic_idd_ma": logic}


BENCHES = {"test_paths": test_paths, "sequence": sequence, "convert": convert, "channel": channel,
           "channel_short": channel_short, "linearity": linearity,
           "offsets": offsets, "front_end": front_end, "shapes": shapes, "noise": noise, "baseline": baseline,
           "power": power}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopulse.post", description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("give the run's folder, or set SIGNOFF_DIR")
    try:
        figures = BENCHES[args.bench](Path(args.folder))
    except measure.MeasurementError as error:
        print(f"Error: {error}", file=sys.stdout)
        return 1
    print_figures(figures)
    return 0


def print_figures(figures):
    """One 'name = value' line a figure, as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(main())
