"""Writes the tester logs of tests/cases: python3 tests/cases/make_tester_cases.py [FOLDER]"""

import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sopulse import tester  # noqa: E402

HERE = Path(__file__).parent
NOTE = "written by tests/cases/make_tester_cases.py"

# Bench order, with the largest charge inside the run; codes on 10 codes/fC and 70 codes at zero charge
CHARGES_FC = (8, 80, 1.6, 24, 48)


def linear_steps(errors=None, offset=70):
    errors = errors or {}
    return [(round(-charge / 100, 6), round(offset + 10 * charge) + errors.get(charge, 0)) for charge in CHARGES_FC]


def format_one(text):
    """The same log in format 1, which has no shaping line and is read as the standard mode."""
    head = f"{tester.FORMAT_LINE}\nshaping,standard\n"
    assert text.startswith(head)
    return f"{tester.FORMAT_TITLE},1\n" + text[len(head):]


def ramp(first, counts):
    """Codes of a rising ramp that gives counts[k] conversions on code first + k."""
    return [first + offset for offset, count in enumerate(counts) for _ in range(count)]


def counts_with(size, ends, changes):
    counts = [4] * size
    counts[0] = counts[-1] = ends
    for offset, count in changes.items():
        counts[offset] = count
    return counts


def main(folder=HERE):
    folder = Path(folder)

    # The cases written before the shaping line stay in format 1, so that they check that format is still read
    def write(name, steps, codes):
        text = format_one(tester.format_log(steps, codes, [NOTE]))
        (folder / name).write_text(text)
        return text

    flat = ramp(100, [1] + [4] * 19 + [2])
    linear = write("tester_linear.csv", linear_steps(), flat)

    # Step 3 (1.6 fC) logged as a rising step
    (folder / "tester_rising_step.csv").write_text(linear.replace("3,-0.016000,86", "3,0.016000,86"))

    # Cut off inside the ramp section, with no end line
    lines = linear.splitlines(keepends=True)
    (folder / "tester_truncated.csv").write_text("".join(lines[:30]))

    # Step 4 with a letter O in its voltage
    (folder / "tester_garbled.csv").write_text(linear.replace("4,-0.240000,310", "4,-0.24O000,310"))

    # Step 3 logged as a step of minus zero
    (folder / "tester_zero_step.csv").write_text(linear.replace("3,-0.016000,86", "3,-0.000000,86"))

    # A comment in Latin-1 (0xb0 for the degree sign) on line 3
    latin = linear.replace("injection,5", "# 25 \u00b0C\ninjection,5", 1)
    (folder / "tester_latin1.csv").write_bytes(latin.encode("latin-1"))

    # 512 random bytes from a fixed seed, built from random() alone because its sequence is kept across Python
    # versions
    generator = random.Random(130)
    (folder / "tester_random_bytes.csv").write_bytes(bytes(int(generator.random() * 256) for _ in range(512)))

    # One code 8 above the endpoint line and another 4 below it, in both orders: INL is 1% FS either way
    write("tester_bowed_up.csv", linear_steps({24: 8, 48: -4}), flat)
    write("tester_bowed_down.csv", linear_steps({24: -8, 48: 4}), flat)

    # Codes 200 to 230; the end codes come 9 times and the inner codes 4 times, except as changed
    write("tester_dnl_wide.csv", linear_steps(), ramp(200, counts_with(31, 9, {10: 10, 20: 0, 25: 2})))
    write("tester_dnl_missing.csv", linear_steps(), ramp(200, counts_with(31, 9, {10: 0, 20: 6, 25: 6})))

    # Every step converted to code 400, as from a channel whose front end gives no signal
    write("tester_flat_codes.csv", [(step, 400) for step, _ in linear_steps()], flat)

    # Format 2 in both modes on the same gain, with the short mode's pedestal 3 codes lower
    for shaping, offset in (("standard", 70), ("short", 67)):
        text = tester.format_log(linear_steps(offset=offset), flat, [NOTE], shaping)
        (folder / f"tester_{shaping}.csv").write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:])
