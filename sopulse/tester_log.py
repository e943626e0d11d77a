"""Tester log of the tester_log bench: its mode, INJ steps and strobed codes, joined to ramp codes given apart.

Run as: python3 -m sopulse.tester_log FOLDER RAMP LOG
FOLDER is the bench's run folder (codes.txt and run.log). RAMP holds the ramp codes, either one code a line or
the ramp section of another tester log.
"""

import argparse
import re
import sys
from pathlib import Path

from . import events, measure, tester


def _run_log(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    return path, path.read_text()


def applied_steps(folder):
    """The INJ steps in volts that the deck printed as step1_v, step2_v and so on."""
    path, text = _run_log(folder)
    found = re.findall(r"(?m)^\s*step(\d+)_v\s*=\s*(\S+)", text)
    numbers = [int(number) for number, _ in found]
    if not numbers or numbers != list(range(1, len(numbers) + 1)):
        raise measure.MeasurementError(f"{path} must print step1_v, step2_v and so on once each, in order")
    try:
        return [float(value) for _, value in found]
    except ValueError:
        raise measure.MeasurementError(f"{path} prints an INJ step that is not a number") from None


def applied_shaping(folder):
    """The shaping mode that SHORT_SHAPING held through the run, from the pin's lowest and highest level.

    The pin must stay within 10% of the supply (VSS or VDD) for the whole run to give one mode.
    """
    path, text = _run_log(folder)
    levels = {}
    for name in ("shaping_low_v", "shaping_high_v", "supply_v"):
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise measure.MeasurementError(f"{path} must give {name} once, as the deck measures it")
        try:
            levels[name] = float(found[0])
        except ValueError:
            raise measure.MeasurementError(f"{path} gives {name} = {found[0]}, which is not a number") from None
    low, high, supply = levels["shaping_low_v"], levels["shaping_high_v"], levels["supply_v"]
    if supply <= 0:
        raise measure.MeasurementError(f"{path} gives a supply of {supply:g} V")
    if high < 0.1 * supply:
        return "standard"
    if low > 0.9 * supply:
        return "short"
    raise measure.MeasurementError(f"SHORT_SHAPING went from {low:g} to {high:g} V on a supply of {supply:g} V, "
                                   "so the run holds no single shaping mode")


def strobed_codes(folder):
    path = Path(folder) / "codes.txt"
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing: the deck did not list the logic's results")
    return [code for _, code in events.strobed_codes(path.read_text())]


def ramp_codes(path):
    """Ramp codes from a file of one code a line ('#' starts a comment), or from a tester log's ramp section."""
    path = Path(path)
    text = tester.log_text(path)
    if text.startswith(f"{tester.FORMAT_TITLE},"):
        return tester.read_log(path, text).ramp
    codes = [tester.code_field(path, number, line) for number, line in tester.numbered_lines(text) if line]
    if not codes:
        raise measure.MeasurementError(f"{path} holds no ramp codes")
    return codes


def bench_log(folder, ramp_path):
    shaping = applied_shaping(folder)
    steps = applied_steps(folder)
    codes = strobed_codes(folder)
    if len(codes) != len(steps):
        raise measure.MeasurementError(f"{len(steps)} INJ steps were applied and {len(codes)} conversions were strobed")
    notes = [f"injection steps and codes: {Path(folder)}", f"ramp codes: {Path(ramp_path)}"]
    return tester.format_log(list(zip(steps, codes)), ramp_codes(ramp_path), notes, shaping)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopulse.tester_log", description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("ramp", type=Path)
    parser.add_argument("log", type=Path)
    args = parser.parse_args(argv)
    try:
        text = bench_log(args.folder, args.ramp)
    except measure.MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    args.log.parent.mkdir(parents=True, exist_ok=True)
    args.log.write_text(text)
    print(f"wrote {args.log}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
