"""The project's bench decks, run inside a command bench on the corner's models and the configuration's cells."""

import re
from pathlib import Path

from . import blocks
from .measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
LOGIC = "build/rtl/sar_ctrl.vvp"

_INCLUDE = re.compile(r"""(?im)^\.include\s+['"]?\$ROOT/(\S+?)['"]?\s*$""")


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
    """The bench deck's title, and its own lines with $ROOT filled in, for a deck on the run's header and cells."""
    path = ROOT / bench
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    netlist = Path(blocks.environment("SIGNOFF_NETLIST"))
    given = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text())}
    title, *body = _inlined(path, given)
    text = "\n".join(line for line in body if line.strip().lower() != ".end").replace("$ROOT", str(ROOT))
    # ngspice lowers the case of a path in sim_args, so the logic is linked into the run's folder.
    return title, text.replace(f'"{ROOT}/{LOGIC}"', '"./sar_ctrl.vvp"')


def run(bench, folder, short_mode=False):
    """Run one bench deck in a folder of its own and return the figures that it printed.

    short_mode selects the short shaping time in a deck on the front end's bench file, which reads short_mode."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title, body = compose(bench)
    if short_mode:
        if not re.search(r"\{short_mode\*vdd\}", body):
            raise MeasurementError(f"{bench} has no shaping-mode source that reads short_mode")
        body += "\n* Short shaping\n.param short_mode=1\n"
    if "./sar_ctrl.vvp" in body:
        logic = folder / "sar_ctrl.vvp"
        logic.unlink(missing_ok=True)
        logic.symlink_to(ROOT / LOGIC)
    return blocks.figures(blocks.run_deck(folder, "run", title, body))


def figure(figures, name, bench):
    if name.lower() not in figures:
        raise blocks.SimulationError(f"{bench} printed no {name}")
    return figures[name.lower()]
