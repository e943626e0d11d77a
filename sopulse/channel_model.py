"""Channel bench: ten charges through the whole channel on transistors, and through the model built from block runs.

Run by signoff as a command bench, once per corner, in $SIGNOFF_DIR: python3 -m sopulse.channel_model [--short]
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, decks, measure, post
from .model import Channel, Converter, FrontEnd, TopPlate

HELD_CHARGES_FC = (80, 1.6, 48, 8, 24)

# Per shaping mode: the held-level deck and the whole-channel deck with its post figures
HELD_LEVELS = {"standard": "benches/held_levels.sp", "short": "benches/held_levels_short.sp"}
CHANNEL = {"standard": ("benches/channel.sp", post.channel), "short": ("benches/channel_short.sp", post.channel_short)}


def front_end(folder, mode):
    """Held levels of five charges and the ENC in the given shaping mode, from the front end's own runs."""
    held = decks.run(HELD_LEVELS[mode], folder / "held_levels")
    levels = [decks.figure(held, f"held{index}_v", "held_levels") for index in range(len(HELD_CHARGES_FC))]

    decks.run("benches/noise.sp", folder / "noise", short_mode=mode == "short")
    noise = post.noise(folder / "noise")
    return FrontEnd(HELD_CHARGES_FC, levels, noise["enc_e"], mode)


def transistor_codes(folder, mode):
    deck, figures = CHANNEL[mode]
    decks.run(deck, folder / "channel")
    return figures(folder / "channel")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sopulse.channel_model", description=__doc__.split("\n")[0])
    parser.add_argument("--short", action="store_true", help="the short shaping mode")
    mode = "short" if parser.parse_args(argv).short else "standard"
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print("Error: SIGNOFF_DIR must name the run's folder")
        return 1
    try:
        transistors = transistor_codes(folder, mode)
        comparator = blocks.comparator(folder)
        converter = Converter(blocks.dac_weights(folder), comparator["threshold_v"], comparator["noise_v"])
        top_plate = TopPlate(*blocks.top_plate(folder), converter.threshold_v)
        model = Channel(front_end(folder, mode), top_plate, converter)
    except (measure.MeasurementError, blocks.SimulationError) as error:
        print(f"Error: {error}")
        return 1

    charges = post.CHANNEL_CHARGES_FC
    codes = [transistors[f"code_{str(charge).replace('.', 'p')}fc"] for charge in charges]
    predicted = model.codes(np.array(charges, dtype=float))
    figures = dict(transistors)
    figures |= {f"model_code_{str(charge).replace('.', 'p')}fc": int(code) for charge, code in zip(charges, predicted)}
    figures["model_error_lsb"] = int(np.max(np.abs(predicted - np.array(codes))))
    figures["model_inl_pct_fs"] = measure.inl_pct_fs(charges, predicted, post.FULL_SCALE_FC)
    figures["model_enc_lsb"] = model.noise_lsb()
    figures["short_mode"] = int(model.mode == "short")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
