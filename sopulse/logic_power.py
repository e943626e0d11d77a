"""Supply current of the SAR logic, from OpenSTA's report_power on its gate netlist with the activity of a run."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasurementError

SUPPLY_V = 1.8
TYPICAL_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SCOPE = "sar_ctrl"
ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def _one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise MeasurementError(f"{what} was found {len(found)} times in the report, not once")
    return found[0]


def total_power_w(report):
    """Total of report_power: internal, switching and leakage, in watts."""
    internal, switching, leakage, total = (float(value) for value in _one(
        rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%\s*$", report, "the Total row"))
    if min(internal, switching, leakage, total) < 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise MeasurementError(f"the Total row does not add up: {internal} + {switching} + {leakage} != {total}")
    return total


def check_annotation(report):
    """Every pin must take its activity from the run's dump, never from the tool's default."""
    dumped = int(_one(r"^vcd\s+(\d+)\s*$", report, "the count of pins annotated from the dump"))
    missing = int(_one(r"^unannotated\s+(\d+)\s*$", report, "the count of unannotated pins"))
    if dumped == 0 or missing != 0:
        raise MeasurementError(f"{missing} pins have no activity from the dump and {dumped} have one")
    return dumped


def logic_idd_ma(report):
    check_annotation(report)
    return total_power_w(report) / SUPPLY_V * 1e3


def report_power(vcd, netlist=None, liberty=None, scope=SCOPE, spef=None, sdc=None, timeout=300):
    """Run OpenSTA on a netlist with the dump, and return its report. A routed netlist comes with its SPEF and SDC."""
    netlist = Path(netlist or ROOT / "build/rtl/sar_ctrl_gates.v")
    if liberty is None:
        if not os.environ.get("PDK_ROOT"):
            raise MeasurementError("PDK_ROOT is not set, so the typical Liberty cannot be found")
        liberty = Path(os.environ["PDK_ROOT"]) / TYPICAL_LIBERTY
    if (spef is None) != (sdc is None):
        raise MeasurementError("a routed netlist needs both its SPEF and its SDC")
    inputs = [Path(vcd), netlist, Path(liberty)] + [Path(path) for path in (spef, sdc) if path is not None]
    for path in inputs:
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    environment = dict(os.environ, LOGIC_LIBERTY=str(liberty), LOGIC_NETLIST=str(netlist),
                       LOGIC_VCD=str(vcd), LOGIC_SCOPE=scope)
    for name in ("LOGIC_SPEF", "LOGIC_SDC"):
        environment.pop(name, None)
    if spef is not None:
        environment.update(LOGIC_SPEF=str(spef), LOGIC_SDC=str(sdc))
    try:
        run = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "scripts/logic_power.tcl")], env=environment,
                             capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise MeasurementError("OpenSTA (sta) is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"OpenSTA did not finish in {timeout} s") from None
    if run.returncode != 0 or re.search(r"^Error", run.stdout + run.stderr, re.MULTILINE):
        raise MeasurementError(f"OpenSTA failed: {(run.stdout + run.stderr)[-2000:]}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopulse.logic_power", description=__doc__.split("\n")[0])
    parser.add_argument("vcd", help="pin dump of the run")
    parser.add_argument("--netlist", help="gate netlist (default: the power bench's)")
    parser.add_argument("--scope", default=SCOPE, help="the netlist's instance in the dump")
    parser.add_argument("--spef", help="extracted wires of a routed netlist")
    parser.add_argument("--sdc", help="constraints of a routed netlist")
    arguments = parser.parse_args(argv)
    try:
        report = report_power(arguments.vcd, netlist=arguments.netlist, scope=arguments.scope,
                              spef=arguments.spef, sdc=arguments.sdc)
        current = logic_idd_ma(report)
    except MeasurementError as error:
        print(f"Error: {error}")
        return 1
    print(report)
    print(f"logic_idd_ma = {current:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
