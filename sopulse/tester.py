"""Production-test figures from a tester log; the log's layout and the sequence that fills it are in doc/tester.rst.

Run as: python3 -m sopulse.tester LOG
"""

import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import measure

FORMAT_TITLE = "sopulse tester log"
FORMAT_LINE = f"{FORMAT_TITLE},2"
FORMATS = {f"{FORMAT_TITLE},1": 1, FORMAT_LINE: 2}
SHAPING = "shaping"
SHAPING_MODES = ("standard", "short")
STEP_HEADER = "step,inj_step_v,code"
RAMP_HEADER = "code"
END_LINE = "end"
C_INJ_PF = 0.1
INJ_REST_V = 1.0
FULL_SCALE_FC = 80.0

# Python's int() and float() also take underscores and other scripts' digits, which a tester never writes
_WHOLE = re.compile(r"[-+]?[0-9]+")
_NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")


class Log(NamedTuple):
    steps: list
    ramp: list
    shaping: str


class LogError(measure.MeasurementError):
    """A tester log that cannot be used, with the line at fault."""

    def __init__(self, path, line, message):
        self.path, self.line = path, line
        super().__init__(f"{path}:{line}: {message}" if line else f"{path}: {message}")


def charge_fc(step_v):
    """Charge that a falling INJ step puts into the CSA input, at the nominal injection capacitor."""
    return -step_v * C_INJ_PF * 1e3


# Writing

def format_log(steps, ramp_codes, notes=(), shaping="standard"):
    """Text of a tester log from (INJ step in volts, code) pairs and the ramp's codes in the order taken."""
    if shaping not in SHAPING_MODES:
        raise ValueError(f"shaping is one of {', '.join(SHAPING_MODES)}, not '{shaping}'")
    lines = [FORMAT_LINE, f"{SHAPING},{shaping}", *(f"# {note}" for note in notes)]
    lines += [f"injection,{len(steps)}", STEP_HEADER]
    lines += [f"{index},{float(step):.6f},{int(code)}" for index, (step, code) in enumerate(steps, 1)]
    ramp_codes = [int(code) for code in ramp_codes]
    lines += [f"ramp,{len(ramp_codes)}", RAMP_HEADER, *map(str, ramp_codes), END_LINE]
    return "\n".join(lines) + "\n"


def write_log(path, steps, ramp_codes, notes=(), shaping="standard"):
    Path(path).write_text(format_log(steps, ramp_codes, notes, shaping))


# Reading

def numbered_lines(text):
    """Numbered lines without comments; a comment line starts with '#'."""
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped.startswith("#"):
            yield number, stripped


def log_text(path):
    """Text of a log file, refused unless it is UTF-8."""
    path = Path(path)
    if path.is_dir():
        raise LogError(path, None, "is a folder, not a log file")
    if not path.is_file():
        raise LogError(path, None, "no such file")
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LogError(path, None, f"cannot be read ({error.strerror})") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        # Lines are counted as numbered_lines counts them, so the line named matches the other messages
        line = len((data[:error.start].decode("utf-8") + "x").splitlines())
        byte = data[error.start]
        raise LogError(path, line, f"the text is not UTF-8 (byte 0x{byte:02x} cannot be decoded)") from None


def _integer(path, number, word, what):
    if not _WHOLE.fullmatch(word):
        raise LogError(path, number, f"{what} '{word}' is not a whole number")
    return int(word)


def code_field(path, number, word):
    code = _integer(path, number, word, "code")
    if not 0 <= code < measure.CODES:
        raise LogError(path, number, f"code {code} is outside 0 to {measure.CODES - 1}")
    return code


def is_shaping(line):
    return line.partition(",")[0] == SHAPING


class _Reader:
    def __init__(self, path, text):
        self.path = path
        self.lines = numbered_lines(text)
        self.number = 0
        self.shaping_at = None

    def take(self, expecting):
        for self.number, line in self.lines:
            return line
        where = max(self.number, 1)
        raise LogError(self.path, where, f"the log ends here, before {expecting}, so it is not whole")

    def next(self, expecting):
        line = self.take(expecting)
        if is_shaping(line):
            if self.shaping_at is None:
                raise LogError(self.path, self.number, f"a shaping line needs the format line '{FORMAT_LINE}'")
            message = f"a second shaping line, after the one on line {self.shaping_at} (a log holds one mode's codes)"
            raise LogError(self.path, self.number, message)
        return line

    def count(self, section):
        line = self.next(f"the {section} section")
        name, _, value = line.partition(",")
        if name != section:
            raise LogError(self.path, self.number, f"expected '{section},COUNT', found '{line}'")
        count = _integer(self.path, self.number, value, f"the {section} count")
        if count < 1:
            raise LogError(self.path, self.number, f"the {section} section declares {count} rows")
        return count

    def header(self, header):
        line = self.next(f"the column line '{header}'")
        if line != header:
            raise LogError(self.path, self.number, f"expected the column line '{header}', found '{line}'")


def _step(reader, index, count):
    line = reader.next(f"injection step {index} of the {count} declared")
    path, number = reader.path, reader.number
    words = line.split(",")
    if len(words) != 3:
        raise LogError(path, number, f"an injection step needs 3 fields (step, INJ step, code), found '{line}'")
    if _integer(path, number, words[0], "step number") != index:
        raise LogError(path, number, f"step {words[0]} stands where step {index} belongs")
    if not _NUMBER.fullmatch(words[1]):
        raise LogError(path, number, f"INJ step '{words[1]}' is not a number")
    step = float(words[1])
    if step == 0:
        raise LogError(path, number, "INJ does not move (a step of 0 V), so the step injects no charge")
    if step > 0:
        raise LogError(path, number, f"INJ rises by {step:g} V, which injects charge of the wrong sign (a pulse is a falling step)")
    if step < -INJ_REST_V:
        raise LogError(path, number, f"INJ steps by {step:g} V, below VSS from its rest at {INJ_REST_V:g} V")
    code = code_field(path, number, words[2])
    if not measure.on_scale(code):
        raise LogError(path, number, f"code {code} is off scale, so the step's charge was not measured")
    return step, code, number


def _shaping(reader, text):
    line = reader.take("the shaping line")
    path, number = reader.path, reader.number
    if not is_shaping(line):
        # A shaping line further down is named, since that is where the log must be mended
        for later, other in numbered_lines(text):
            if later > number and is_shaping(other):
                raise LogError(path, later, "the shaping line must come right after the format line")
        modes = " or ".join(f"'{SHAPING},{mode}'" for mode in SHAPING_MODES)
        raise LogError(path, number, f"expected the shaping line {modes} after the format line, found '{line}'")
    mode = line.partition(",")[2]
    if mode not in SHAPING_MODES:
        known = " nor ".join(f"'{choice}'" for choice in SHAPING_MODES)
        raise LogError(path, number, f"shaping '{mode}' is neither {known}")
    reader.shaping_at = number
    return mode


def read_log(path, text=None):
    """Injection steps [(INJ step in volts, code, line)], ramp codes and shaping mode of a whole tester log.

    A format-1 log has no shaping line, and its codes are taken in the standard mode.
    """
    path = Path(path)
    if text is None:
        text = log_text(path)
    reader = _Reader(path, text)

    line = reader.take("the format line")
    if line not in FORMATS or reader.number != 1:
        known = " or ".join(f"'{format_line}'" for format_line in FORMATS)
        raise LogError(path, reader.number, f"expected the format line {known}, found '{line}'")
    shaping = _shaping(reader, text) if FORMATS[line] >= 2 else "standard"

    count = reader.count("injection")
    reader.header(STEP_HEADER)
    steps = [_step(reader, index, count) for index in range(1, count + 1)]

    count = reader.count("ramp")
    reader.header(RAMP_HEADER)
    ramp = []
    for index in range(1, count + 1):
        line = reader.next(f"ramp code {index} of the {count} declared")
        ramp.append(code_field(path, reader.number, line))

    line = reader.next(f"the line '{END_LINE}'")
    if line != END_LINE:
        raise LogError(path, reader.number, f"expected '{END_LINE}' after {count} ramp codes, found '{line}'")
    for number, line in reader.lines:
        if line:
            raise LogError(path, number, f"'{line}' follows the end line")
    return Log(steps, ramp, shaping)


# Figures

def injection_figures(steps):
    """Gain and offset from the endpoint line of the injection codes, and INL from that line."""
    charges = [charge_fc(step) for step, *_ in steps]
    codes = [code for _, code, *_ in steps]
    gain, offset = measure.endpoint_fit(charges, codes)
    return {
        "steps": len(steps),
        "gain_codes_per_fc": float(gain),
        "offset_codes": float(offset),
        "inl_pct_fs": measure.inl_pct_fs(charges, codes, FULL_SCALE_FC),
    }


def code_density(codes):
    """Worst |DNL| in LSB over the codes inside the ramp's range, and the codes there that never came.

    The ramp is taken to be linear, so every code inside its range should come equally often. The lowest and
    highest codes seen are left out, because the ramp's ends cut them short.
    """
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        raise measure.MeasurementError("the ramp holds no codes")
    first, last = int(codes.min()), int(codes.max())
    if last - first < 2:
        raise measure.MeasurementError(f"the ramp covers codes {first} to {last} only, so no code lies inside its ends")
    counts = np.bincount(codes - first, minlength=last - first + 1)[1:-1]
    mean = counts.mean()
    if mean == 0:
        raise measure.MeasurementError(f"no code between the ramp's end codes {first} and {last} came")
    dnl = counts / mean - 1
    return {
        "ramp_codes": int(codes.size),
        "ramp_first_code": first,
        "ramp_last_code": last,
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "missing_codes": int(np.count_nonzero(counts == 0)),
        "missing_code_list": [first + 1 + int(index) for index in np.flatnonzero(counts == 0)],
    }


def figures(path):
    log = read_log(path)
    try:
        return {"shaping": log.shaping} | injection_figures(log.steps) | code_density(log.ramp)
    except measure.MeasurementError as error:
        raise measure.MeasurementError(f"{path}: {error}") from None


def _printable(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    if isinstance(value, list):
        return " ".join(map(str, value)) or "none"
    return str(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopulse.tester", description="Figures of a Sopulse tester log.")
    parser.add_argument("log", type=Path)
    args = parser.parse_args(argv)
    try:
        found = figures(args.log)
    except measure.MeasurementError as error:
        print(f"Error: {error}; no figure is given from this log", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {_printable(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
