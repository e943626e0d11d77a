"""Supply current of the SAR logic, from OpenSTA's report_power on its gate netlist with the activity of a run."""

import os
import re
import subprocess
from pathlib import Path

from .measure import MeasurementError

SUPPLY_V = 1.8
TYPICAL_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SCOPE = "sar_ctrl_power/gates"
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


def report_power(vcd, netlist=None, liberty=None, timeout=300):
    """Run OpenSTA on the gate netlist with the dump, and return its report."""
    netlist = Path(netlist or ROOT / "build/rtl/sar_ctrl_gates.v")
    if liberty is None:
        if not os.environ.get("PDK_ROOT"):
            raise MeasurementError("PDK_ROOT is not set, so the typical Liberty cannot be found")
        liberty = Path(os.environ["PDK_ROOT"]) / TYPICAL_LIBERTY
    for path in (Path(vcd), netlist, Path(liberty)):
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
    environment = dict(os.environ, LOGIC_LIBERTY=str(liberty), LOGIC_NETLIST=str(netlist),
                       LOGIC_VCD=str(vcd), LOGIC_SCOPE=SCOPE)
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
