"""Channel bench: ten charges through the whole channel on transistors, and through the model built from block runs.

Run by signoff as a command bench, once per corner, in $SIGNOFF_DIR.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import blocks, decks, measure, post
from .model import Channel, Converter, FrontEnd, TopPlate

HELD_CHARGES_FC = (80, 1.6, 48, 8, 24)


def front_end(folder):
    """Held levels of five charges and the ENC, from the front end's own runs."""
    held = decks.run("benches/held_levels.sp", folder / "held_levels")
    levels = [decks.figure(held, f"held{index}_v", "held_levels") for index in range(len(HELD_CHARGES_FC))]

    decks.run("benches/noise.sp", folder / "noise")
    noise = post.noise(folder / "noise")
    return FrontEnd(HELD_CHARGES_FC, levels, noise["enc_e"])


def transistor_codes(folder):
    decks.run("benches/channel.sp", folder / "channel")
    return post.channel(folder / "channel")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        print("Error: SIGNOFF_DIR must name the run's folder")
        return 1
    try:
        transistors = transistor_codes(folder)
        comparator = blocks.comparator(folder)
        converter = Converter(blocks.dac_weights(folder), comparator["threshold_v"], comparator["noise_v"])
        top_plate = TopPlate(*blocks.top_plate(folder), converter.threshold_v)
        model = Channel(front_end(folder), top_plate, converter)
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
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
