"""Converter figures of one corner and seed: DNL, missing codes and SNDR on the model from its block runs.

Run by signoff as python3 -m sopulse.adc_model, in $SIGNOFF_DIR.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from sopulse import blocks, model
from sopulse.measure import MeasurementError


def converter_figures(converter, seed):
    rng = np.random.default_rng(seed)
    ramp = model.ramp_codes(converter, rng)
    sine = model.sine_codes(converter, rng)
    return {
        "dnl_lsb": model.worst_dnl(model.code_density_dnl(ramp)),
        "missing_codes": model.missing_codes(ramp),
        "sndr_db": model.sndr_db(sine),
    }


# The tester log's ramp section: a coarser ramp than the DNL row's, still many hits a code
TESTER_POINTS_PER_CODE = 64


def main(argv=()):
    parser = argparse.ArgumentParser(prog="python3 -m sopulse.adc_model", description=__doc__.split("\n")[0])
    parser.add_argument("--ramp-codes", help="also write the codes of a ramp through the model to this file, one a line")
    args = parser.parse_args(argv)
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)
    try:
        folder = Path(blocks.environment("SIGNOFF_DIR"))
        weights = blocks.dac_weights(folder)
        comparator = blocks.comparator(folder)
        converter = model.Converter(weights, comparator["threshold_v"], comparator["noise_v"])
        found = converter_figures(converter, seed)
        if args.ramp_codes:
            ramp = model.ramp_codes(converter, np.random.default_rng(seed), TESTER_POINTS_PER_CODE)
            Path(args.ramp_codes).write_text("# ramp through the converter model (adc_model), "
                                             f"corner {os.environ.get('SIGNOFF_CORNER', '')}\n"
                                             + "\n".join(map(str, ramp)) + "\n")
    except (blocks.SimulationError, MeasurementError) as error:
        print(f"adc_model: {error}", file=sys.stderr)
        return 1

    lsb = converter.lsb_v()
    msb_excess = weights[model.BITS - 1] - weights[: model.BITS - 1].sum() - weights[0]
    print(f"dnl_lsb = {found['dnl_lsb']:.4f}")
    print(f"missing_codes = {found['missing_codes']}")
    print(f"sndr_db = {found['sndr_db']:.3f}")
    print(f"msb_weight_mv = {weights[model.BITS - 1] * 1e3:.4f}")
    print(f"msb_carry_error_lsb = {msb_excess / lsb:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.5f}")
    print(f"threshold_mv = {comparator['threshold_v'] * 1e3:.4f}")
    print(f"comparator_noise_mv = {comparator['noise_v'] * 1e3:.4f}")
    print(f"preamp_gain = {comparator['preamp_gain']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
