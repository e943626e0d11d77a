"""Integrated output noise of each block, from the noise2 plot that ngspice writes after `noise ... pts_per_summary`."""

import math
import re

from .measure import ELECTRONS_PER_FC, MeasurementError

# Blocks by instance path, first match wins.
# The pole-zero network is one group, because its extraction numbers the devices afresh: the feedback device,
# its PZ copies and the VG_F replicas cannot be told apart by name there.
GROUPS = (
    ("pz_network", ("xpz_network.",)),
    ("csa", ("xcsa.",)),
    ("shot", ("rshot",)),
    ("ota1", ("xshaper.xota1.",)),
    ("r1", ("xshaper.xdifferentiator.xr1.",)),
    ("ota2", ("xshaper.xota2.",)),
    ("t_network", ("xshaper.xlowpass.xra.", "xshaper.xlowpass.xrb")),
    ("r2", ("xshaper.xlowpass.xr2",)),
    ("output_filter", ("xshaper.xrout.",)),
    ("bias", ("xbias.",)),
    ("references", ("xreferences.",)),
)

TOTAL = "onoise_total"

_NAME = re.compile(r"^[vi]\((.*)\)$")
_KIND = re.compile(r"^[a-z]\.")


def read_ascii_raw(text):
    """Vectors of the one-point plot in an ngspice ascii rawfile, by name."""
    try:
        count = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", text)[1])
        header, values = text.split("\nVariables:\n", 1)[1].split("\nValues:\n", 1)
    except (TypeError, IndexError, ValueError):
        raise MeasurementError("not an ngspice ascii rawfile") from None
    names = []
    for line in header.splitlines()[:count]:
        fields = line.split()
        if len(fields) < 2:
            raise MeasurementError(f"garbled variable line: {line!r}")
        match = _NAME.match(fields[1])
        names.append(match[1] if match else fields[1])
    numbers = values.split()
    if len(names) != count or len(numbers) < count + 1:
        raise MeasurementError(f"the rawfile lists {count} vectors and holds {len(names)} names and {len(numbers) - 1} values")
    try:
        return dict(zip(names, (float(word) for word in numbers[1:count + 1])))
    except ValueError as error:
        raise MeasurementError(f"a value is not a number: {error}") from None


def device_noise(vectors):
    """Total output noise (V rms) of each device, keyed by its instance path, and the circuit's total.

    A device's entry is the shortest name of its family: ngspice adds its parts (.id, .1overf, _thermal) as
    longer names that start with it.
    """
    if TOTAL not in vectors:
        raise MeasurementError(f"{TOTAL} is missing: run the noise analysis with pts_per_summary")
    entries = {name for name in vectors if name.startswith(TOTAL) and name != TOTAL}
    devices = {}
    for name in entries:
        if any(name[cut] in "._" and name[:cut] in entries for cut in range(len(TOTAL) + 2, len(name))):
            continue
        devices[_KIND.sub("", name[len(TOTAL) + 1:])] = vectors[name]
    if not devices:
        raise MeasurementError("the plot holds no device contributions")
    total = vectors[TOTAL]
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if not math.isclose(summed, total, rel_tol=1e-3):
        raise MeasurementError(f"the devices add up to {summed:.4g} V and the total is {total:.4g} V")
    return devices, total


def group_electrons(devices, gain_v_per_fc, groups=GROUPS):
    """Each block's share of the noise in electrons at the input, with the gain of the ENC figure."""
    if not math.isfinite(gain_v_per_fc) or gain_v_per_fc <= 0:
        raise MeasurementError("the gain must be positive")
    power = {name: 0.0 for name, _ in groups}
    found = {name: 0 for name, _ in groups}
    for path, value in devices.items():
        for name, prefixes in groups:
            if path.startswith(prefixes):
                power[name] += value ** 2
                found[name] += 1
                break
    missing = [name for name, count in found.items() if count == 0]
    if missing:
        raise MeasurementError(f"no device found for {', '.join(missing)}: the instance names have changed")
    return {name: math.sqrt(power[name]) / gain_v_per_fc * ELECTRONS_PER_FC for name, _ in groups}
