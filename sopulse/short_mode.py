"""Front-end block benches in the short shaping mode: the standard bench's deck with short_mode set, then its figures.

Run by signoff as a command bench, once per corner, in $SIGNOFF_DIR: python3 -m sopulse.short_mode BENCH
"""

import argparse
import os
import sys
from pathlib import Path

from . import blocks, decks, measure, post

BENCHES = {"baseline": post.baseline, "noise": post.noise, "front_end": post.front_end}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopulse.short_mode", description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print("Error: SIGNOFF_DIR must name the run's folder")
        return 1
    try:
        run = folder / f"{args.bench}_short"
        decks.run(f"benches/{args.bench}.sp", run, short_mode=True)
        figures = BENCHES[args.bench](run)
    except (measure.MeasurementError, blocks.SimulationError) as error:
        print(f"Error: {error}")
        return 1
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
