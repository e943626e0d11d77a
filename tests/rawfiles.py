"""Small ngspice ascii rawfiles for the tests."""

import math

from sopulse import noise_split


def rawfile(vectors):
    names = "\n".join(f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(vectors))
    values = "\n".join(f"\t{value:.6e}" for value in vectors.values())
    return (f"Title: noise\nPlotname: Integrated Noise\nFlags: real\nNo. Variables: {len(vectors)}\n"
            f"No. Points: 1\nVariables:\n{names}\nValues:\n 0{values}\n")


def every_group(each_v=1e-6):
    """A plot with one resistor in each block of noise_split.GROUPS."""
    vectors = {}
    for _, prefixes in noise_split.GROUPS:
        prefix = prefixes[0]
        vectors[f"onoise_total_r.{prefix}rbody" if "." in prefix else f"onoise_total_{prefix}"] = each_v
    return {"onoise_total": math.sqrt(len(vectors)) * each_v, **vectors}
