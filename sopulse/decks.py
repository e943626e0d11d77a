"""The project's bench decks, run inside a command bench on the corner's models and the configuration's cells."""

import os
import re
import subprocess
from pathlib import Path

from .measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LOGIC = "build/rtl/sar_ctrl.vvp"

_INCLUDE = re.compile(r"""(?im)^\.include\s+['"]?\$ROOT/(\S+?)['"]?\s*$""")
_ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b|.*timestep too small|.*simulation\(s\) aborted|.*no such vector|.*failed!)")
_VALUE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


def _inlined(path, given, seen=()):
    """A deck's lines with the project's includes read in, less the files of the cells that the netlist holds."""
    lines = []
    for line in path.read_text().split("\n"):
        match = _INCLUDE.match(line)
        if not match:
            lines.append(line)
        elif not (match[1].startswith("cells/") and Path(match[1]).stem.lower() in given):
            other = ROOT / match[1]
            if other in seen or not other.is_file():
                raise MeasurementError(f"{path} includes {other}, which is missing or includes itself")
            lines += _inlined(other, given, (*seen, path))
    return lines


def compose(bench):
    """The bench deck as one text: its title, the corner's header and the cells, then its own lines."""
    path = ROOT / bench
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    header, netlist = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not header or not netlist or not Path(netlist).is_file():
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    given = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    title, *body = _inlined(path, given)
    text = "\n".join(body).replace("$ROOT", str(ROOT))
    # ngspice lowers the case of a path in sim_args, so the logic is linked into the run's folder.
    text = text.replace(f'"{ROOT}/{LOGIC}"', '"./sar_ctrl.vvp"')
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', text])


def run(bench, folder, minutes=30):
    """Run one bench deck in a folder of its own and return the figures that it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = compose(bench)
    if "./sar_ctrl.vvp" in deck:
        logic = folder / "sar_ctrl.vvp"
        logic.unlink(missing_ok=True)
        logic.symlink_to(ROOT / LOGIC)
    (folder / "run.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{bench} ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice stopped with status {done.returncode} on {bench}; see {folder}/run.log")
    if errors := [match[0].strip() for match in _ERROR.finditer(log)]:
        raise MeasurementError(f"{bench}: {errors[0]}; see {folder}/run.log")
    return {name: float(value) for name, value in _VALUE.findall(log)}


def figure(figures, name, bench):
    if name not in figures:
        raise MeasurementError(f"{bench} printed no {name}")
    return figures[name]
