"""Couplings between the pole-zero network's signal ports, from its extracted netlist.

Run by signoff as a command bench: python3 -m sopulse.couplings (reads $SIGNOFF_NETLIST)
"""

import itertools
import os
import re
import sys
from pathlib import Path

from .measure import MeasurementError

CELL = "pz_network"
PORTS = ("IN", "SUM1", "CSA_OUT", "VG_F")
UNITS = 20
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)f?$", re.IGNORECASE)


def farads(word):
    match = _VALUE.match(word)
    if not match:
        raise MeasurementError(f"{word!r} is not a capacitance")
    return float(match[1]) * SCALE[match[2].lower()]


def capacitances(text, cell=CELL):
    """Total capacitance in F between each pair of the cell's nets, keyed by the sorted pair."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends", text)
    if not body:
        raise MeasurementError(f"the netlist holds no subcircuit {cell}")
    header, *lines = body[1].split("\n")
    missing = [port for port in PORTS if port not in header.split()]
    if missing:
        raise MeasurementError(f"{cell} has no port {', '.join(missing)}")
    pairs = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise MeasurementError(f"garbled capacitor line: {line.strip()!r}")
        pair = tuple(sorted(fields[1:3]))
        pairs[pair] = pairs.get(pair, 0.0) + farads(fields[3])
    return pairs


def figures(pairs):
    """Each port pair's coupling in fF, and the part of IN's coupling to CSA_OUT that C_d's side does not balance.

    Every MIM unit carries the same extracted edge and wiring coupling to CSA_OUT, so C_d / Cf keeps its ratio
    when IN's coupling is a twentieth of SUM1's; the excess over that is what moves the tail."""
    found = {}
    for first, second in itertools.combinations(PORTS, 2):
        value = pairs.get(tuple(sorted((first, second))), 0.0) * 1e15
        found[f"{first.lower()}_{second.lower()}_ff"] = value
    found["in_csa_out_excess_ff"] = found["in_csa_out_ff"] - found["sum1_csa_out_ff"] / UNITS
    found["in_csa_out_unbalanced_ff"] = abs(found["in_csa_out_excess_ff"])
    return found


def main(argv=None):
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    path = Path(netlist)
    if not netlist or not path.is_file():
        print("Error: SIGNOFF_NETLIST must name the run's netlist")
        return 1
    try:
        found = figures(capacitances(path.read_text(errors="replace")))
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
