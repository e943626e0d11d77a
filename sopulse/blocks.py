"""Block runs in ngspice that give the converter model its parameters, at the corner and seed of the run."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from sopulse.measure import MeasurementError
from sopulse.model import BITS, SAMPLE_PLATES

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
FAILURE = re.compile(r"\berror\b|\bfailed\b|\bnan\b|singular matrix|timestep too small|no such vector", re.IGNORECASE)

CMP_RATIO = 83 / 120
CLOCK_PERIOD = 100e-9

# Weight run, one slot a bit: the ramp gate sets the top plate, then opens before the plate steps.
SLOT = 175e-9
GATE_OPEN = 60e-9
STEP = 90e-9
EDGE = 0.5e-9

# The top plate is read as a mean over a window, because at ngspice's tolerance it carries a few uV of
# step-to-step ripple, which a single point would put into the LSB's weight.
BEFORE = (70e-9, 88e-9)
AFTER = (150e-9, 170e-9)

# Threshold run: the hold node ramps slowly across the preamp's balance point, one decision a clock.
SWEEP_HALF_V = 2.5e-3
SWEEP_START = 300e-9
SWEEP_CLOCKS = 20


class SimulationError(RuntimeError):
    """ngspice failed, or its log lacks a figure that the run needs."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"${name} is not set: run the block runs through signoff")
    return value


def supply_levels():
    return float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VREF"))


def figures(log):
    """Every 'name = number' line of a log, the last value of a name winning."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURE.search(line)]


PARAM = re.compile(r"(?im)^\s*\.param\s+(.+)$")
PARAM_NAME = re.compile(r"([A-Za-z_]\w*)\s*=")


def corner_parameters(header_text, body):
    """The header's .param lines for every name that the body defines again.

    ngspice keeps the last definition of a parameter, so a bench include's own default (.param vdd=1.8) would
    otherwise replace the corner's supply and reference."""
    redefined = {name.lower() for line in PARAM.findall(body) for name in PARAM_NAME.findall(line)}
    lines = []
    for line in PARAM.findall(header_text):
        kept = [name for name in PARAM_NAME.findall(line) if name.lower() in redefined]
        if kept:
            lines.append(f".param {line.strip()}")
    return "\n".join(lines)


def run_deck(folder, name, title, body):
    """Writes NAME.sp in folder with the signoff header and netlist, runs ngspice -b there, returns its log."""
    folder = Path(folder)
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    deck = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    corner = corner_parameters(Path(header).read_text(), body)
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n\n{body}\n\n* corner\n{corner}\n.end\n")
    with open(log_path, "w") as log_file:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log_file,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    log = log_path.read_text(errors="replace")
    errors = failures(log)
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {detail}")
    return log


def need(found, names, deck):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{deck} printed no {', '.join(missing)}")
    return [found[name] for name in names]


SUPPLIES = """\
* Supplies, reference and bias
VDD VDD_SRC 0 {vdd}
RVDD VDD_SRC VDD 0.5
VSS VSS 0 0
VREF VREF_SRC 0 {vref}
RVREF VREF_SRC VREF 50
Xbias VDD VSS VG_F IB_CSA IB_OTA1 IB_OTA2 IB_PD IB_PRE bias
Xreferences VREF VSS VCM_FE VREF2 VCMP VCM_REPLICA BYPASS references
* Filter bypass off, as the logic leaves it once out of reset
VBYPASS BYPASS_SRC 0 0
XbufBypass BYPASS_SRC BYPASS VDD VSS ctrl_buffer
XCSA_LOAD IB_CSA IB_CSA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOTA1_LOAD IB_OTA1 IB_OTA1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOTA2_LOAD IB_OTA2 IB_OTA2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
CVCMP_WIRE VCMP VSS 20f
"""

COMPARATOR = """\
Xpreamp HOLD VCMP PRE_P PRE_N IB_PRE VDD VSS preamp
Xcomparator PRE_P PRE_N CLK CMP VDD VSS strongarm
CPRE_P_WIRE PRE_P VSS 5f
CPRE_N_WIRE PRE_N VSS 5f
CCMP_WIRE CMP VSS 10f
CCLK_WIRE CLK VSS 30f
"""


# The SR latch starts from a known state, so that the operating point needs no gmin stepping.
LATCH_START = ".nodeset v(xcomparator.q)=0 v(xcomparator.qb)={vdd}\n"

# The StrongARM regenerates from inputs of a few mV, and at ngspice's default tolerance its decisions near the
# threshold come out at random at ss_cold.
TIGHT = ".options reltol=1e-4\n"


def _pwl(levels):
    """PWL text from (time, level) corners, each change a 0.5 ns edge after its corner."""
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        points.append((time, points[-1][1]))
        points.append((time + EDGE, level))
    return "PWL(" + " ".join(f"{time:.4e} {level:.6g}" for time, level in points) + ")"


def carry_state(bit, stepped):
    """Plate levels (0 or 1) around bit i's step, which raises plate i while every plate under it falls.

    The plates over bit i stay as sampled, so the top plate moves by about one LSB near the threshold.
    """
    levels = {}
    for plate in range(BITS):
        if plate > bit:
            levels[plate] = int(SAMPLE_PLATES[plate])
        elif plate == bit:
            levels[plate] = 1 if stepped else 0
        else:
            levels[plate] = 0 if stepped else 1
    return levels


def _array_and_comparator(vdd):
    """The array and its drivers on the hold node, its wire, and the comparator in reset as the preamp's load."""
    plates = " ".join(f"B{plate}" for plate in range(BITS - 1, -1, -1))
    drives = " ".join(f"D{plate}" for plate in range(BITS - 1, -1, -1))
    return [f"Xswitches {drives} RAMP_SEL HOLD {plates} RAMP VREF VDD VSS dac_switches",
            f"Xdac HOLD {plates} VSS VSS sar_dac", "CHOLD_WIRE HOLD VSS 60f\n",
            "* Comparator in reset as the preamp's load", "VCLK CLK_SRC 0 0\nXbufClock CLK_SRC CLK VDD VSS ctrl_buffer",
            COMPARATOR, LATCH_START.format(vdd=vdd)]


def weights_deck(vdd, vref):
    """Deck text of the weight run and the times of its measurements, bit by bit from the MSB down."""
    threshold = vref * CMP_RATIO
    nominal_lsb = vref / (1 << BITS) * 0.95
    order = list(range(BITS - 1, -1, -1))

    first = carry_state(order[0], False)
    data = {plate: [(0.0, vdd * first[plate])] for plate in range(BITS)}
    select = [(0.0, vdd)]
    times = {}
    for slot, bit in enumerate(order):
        start = slot * SLOT
        if slot > 0:
            for plate, level in carry_state(bit, False).items():
                data[plate].append((start, vdd * level))
            select.append((start, vdd))
        select.append((start + GATE_OPEN, 0.0))
        for plate, level in carry_state(bit, True).items():
            data[plate].append((start + STEP, vdd * level))
        times[bit] = [(start + begin, start + end) for begin, end in (BEFORE, AFTER)]
    stop = len(order) * SLOT

    lines = [SUPPLIES.format(vdd=vdd, vref=vref)]
    lines.append("* Detector isolated, bleed and reset off")
    lines.append("VIN IN_SRC 0 0.33\nRIN IN_SRC IN 1k")
    lines.append("VOFF OFF_SRC 0 0")
    for port, name in (("EN", "Enable"), ("BLEED", "Bleed"), ("RST", "Reset")):
        lines.append(f"Xbuf{name} OFF_SRC {port} VDD VSS ctrl_buffer")
        lines.append(f"C{port}_WIRE {port} VSS 30f")
    lines.append("Xpd IN HOLD EN BLEED RST IB_PD VDD VSS peak_detector\n")

    lines.append("* Ramp gate sets the top plate half an LSB under the threshold, then opens before each step")
    lines.append(f"VRAMP RAMP_SRC 0 {threshold - nominal_lsb / 2:.6g}\nRRAMP RAMP_SRC RAMP 50")
    lines.append(f"VSEL SEL_SRC 0 {_pwl(select)}")
    lines.append("XbufRamp SEL_SRC RAMP_SEL VDD VSS ctrl_buffer\nCRAMP_SEL_WIRE RAMP_SEL VSS 30f\n")

    lines.append("* Plates through their control buffers")
    for plate in range(BITS - 1, -1, -1):
        lines.append(f"VD{plate} D{plate}_SRC 0 {_pwl(_merged(data[plate]))}")
        lines.append(f"XbufD{plate} D{plate}_SRC D{plate} VDD VSS ctrl_buffer")
        lines.append(f"CD{plate}_WIRE D{plate} VSS 30f")
    lines += _array_and_comparator(vdd)

    control = [".control", "set num_threads=1", "save v(hold)", f"tran 1n {stop:.4e}"]
    for bit in order:
        for name, (begin, end) in zip(("before", "after"), times[bit]):
            control.append(f"meas tran {name}{bit}_v avg v(hold) from={begin:.4e} to={end:.4e}")
    control.append(".endc")
    return "\n".join(lines + control)


def _merged(corners):
    """Drops corners that repeat the level before them."""
    kept = [corners[0]]
    for time, level in corners[1:]:
        if level != kept[-1][1]:
            kept.append((time, level))
    return kept


def weights_from_steps(steps):
    """Bit weights from the carry steps: step i is plate i rising while every plate under it falls."""
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (BITS,) or not np.all(np.isfinite(steps)):
        raise MeasurementError(f"{BITS} finite steps are needed")
    weights = np.zeros(BITS)
    for bit in range(BITS):
        weights[bit] = steps[bit] + weights[:bit].sum()
    return weights


def dac_weights(folder):
    """Top plate's step in volts as each plate rises from VSS to VREF, index = bit number.

    Each weight is built from carry steps of about one LSB taken just under the threshold. A lone step of the MSB
    spans 0.57 V, over which the preamp's input capacitance changes, and reads the MSB about 0.8 LSB heavier than
    the decisions see it.
    """
    vdd, vref = supply_levels()
    log = run_deck(folder, "dac_weights", "Sopulse DAC bit weights on the loaded top plate",
                   weights_deck(vdd, vref))
    found = figures(log)
    steps = np.zeros(BITS)
    for bit in range(BITS):
        before, after = need(found, [f"before{bit}_v", f"after{bit}_v"], "dac_weights.sp")
        steps[bit] = after - before
    weights = weights_from_steps(steps)
    if np.any(weights <= 0):
        raise SimulationError(f"a bit's weight came out zero or negative: {weights}")
    return weights


# Top-plate sweep: the loaded top plate driven slowly across the hold node's range
SWEEP_LOW_V, SWEEP_HIGH_V = 0.15, 1.5
SWEEP_REST = 200e-9
SWEEP_TIME = 2.6e-6


def top_plate_deck(vdd, vref):
    """Deck text of the top-plate sweep: the plates in their sampling state and every load of the hold node."""
    lines = [SUPPLIES.format(vdd=vdd, vref=vref)]
    lines.append("* Detector isolated, bleed and reset off; ramp gate off")
    lines.append("VIN IN_SRC 0 0.33\nRIN IN_SRC IN 1k")
    lines.append("VOFF OFF_SRC 0 0")
    for port, name in (("EN", "Enable"), ("BLEED", "Bleed"), ("RST", "Reset"), ("RAMP_SEL", "Ramp")):
        lines.append(f"Xbuf{name} OFF_SRC {port} VDD VSS ctrl_buffer")
        lines.append(f"C{port}_WIRE {port} VSS 30f")
    lines.append("Xpd IN HOLD EN BLEED RST IB_PD VDD VSS peak_detector")
    lines.append("VRAMP RAMP_SRC 0 0\nRRAMP RAMP_SRC RAMP 50\n")

    lines.append("* Plates in their sampling state through their control buffers")
    lines.append(f"VON ON_SRC 0 {vdd}")
    for plate in range(BITS - 1, -1, -1):
        source = "ON_SRC" if SAMPLE_PLATES[plate] else "OFF_SRC"
        lines.append(f"XbufD{plate} {source} D{plate} VDD VSS ctrl_buffer")
        lines.append(f"CD{plate}_WIRE D{plate} VSS 30f")
    lines += _array_and_comparator(vdd)

    # A measuring source on the hold node: its current over the slope is the node's whole capacitance.
    lines.append(f"VTOP HOLD 0 PWL(0 {SWEEP_LOW_V} {SWEEP_REST:.4e} {SWEEP_LOW_V} {SWEEP_REST + SWEEP_TIME:.4e} {SWEEP_HIGH_V})")
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(hold) i(vtop)",
               f"tran 2n {SWEEP_REST + SWEEP_TIME:.4e}", "wrdata top_plate.txt v(hold) i(vtop)", ".endc"]
    return "\n".join(lines + control)


def top_plate(folder):
    """Hold-node levels over the node's range and the charge that the measuring source put in to reach each.

    The charge is the integral of the source's current. Its current alone rings from step to step with the
    trapezoidal rule, by up to 10% at ff_hot, while the integral does not.
    """
    vdd, vref = supply_levels()
    run_deck(folder, "top_plate", "Sopulse top-plate charge against its level", top_plate_deck(vdd, vref))
    time, level, current = read_columns(Path(folder) / "top_plate.txt", ["time", "v(hold)", "i(vtop)"])
    charge = np.concatenate([[0.0], np.cumsum(-(current[1:] + current[:-1]) / 2 * np.diff(time))])
    rising = time > SWEEP_REST + 0.05 * SWEEP_TIME
    if np.count_nonzero(rising) < 100 or np.any(np.diff(charge[rising]) <= 0):
        raise SimulationError("the top-plate sweep's charge does not rise with its level")
    return level[rising], charge[rising]


def comparator_deck(vdd, vref):
    threshold = vref * CMP_RATIO
    sweep = f"PWL(0 0 {SWEEP_START / 3:.4e} {-SWEEP_HALF_V:.6g} {SWEEP_START:.4e} {-SWEEP_HALF_V:.6g}" \
        f" {SWEEP_START + SWEEP_CLOCKS * CLOCK_PERIOD:.4e} {SWEEP_HALF_V:.6g})"
    stop = SWEEP_START + (SWEEP_CLOCKS + 1) * CLOCK_PERIOD
    lines = [SUPPLIES.format(vdd=vdd, vref=vref)]
    lines.append("XPD_LOAD IB_PD IB_PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58\n")
    lines.append("* Hold node: a level near the threshold, then a slow ramp across it")
    lines.append(f"VCENTRE CENTRE 0 DC {threshold:.6g} AC 1")
    lines.append(f"VSWEEP HOLD_SRC CENTRE {sweep}")
    lines.append("RHOLD HOLD_SRC HOLD 50\nCHOLD_WIRE HOLD VSS 60f\n")
    lines.append("* StrongARM clocked at 10 MHz, deciding while its clock is high")
    lines.append(f"VCLK CLK_SRC 0 PULSE(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)")
    lines.append("XbufClock CLK_SRC CLK VDD VSS ctrl_buffer")
    lines.append(COMPARATOR)
    lines.append(LATCH_START.format(vdd=vdd))
    lines.append(TIGHT)
    control = f"""\
.control
set num_threads=1

* Preamp balance point, the ramp's centre, by one step along the gain from the nominal threshold
op
let offset_v = v(pre_p) - v(pre_n)
ac lin 1 1k 1k
let balance_v = op1.centre - op1.offset_v / mag(ac1.v(pre_p) - ac1.v(pre_n))
print balance_v
alter vcentre dc = $&balance_v

* The StrongARM's own noise is left out, because ngspice has no periodic noise analysis.
ac lin 1 1k 1k
let preamp_gain = mag(v(pre_p) - v(pre_n))
print preamp_gain
op
let residual_v = v(pre_p) - v(pre_n)
print residual_v
noise v(pre_p, pre_n) vcentre dec 20 1k 10g
let output_noise_v = onoise_total
print output_noise_v

tran 1n {stop:.4e}
set wr_singlescale
set wr_vecnames
wrdata threshold.txt v(hold) v(clk) v(cmp)
.endc"""
    return "\n".join(lines) + "\n" + control


# The hold level is read just ahead of each rising clock edge, because the StrongARM's kickback at the edge moves
# the node by up to 0.6 mV at ff -40 C, more than the ramp's 0.25 mV a clock.
LEVEL_LEAD = 1e-9


def decisions(time, hold, clock, output, vdd, start=0.0):
    """Hold level just ahead of each rising clock edge after start, and the decision latched by the next falling edge."""
    time, hold, clock, output = (np.asarray(values, dtype=float) for values in (time, hold, clock, output))
    if not (time.size == hold.size == clock.size == output.size) or time.size < 4:
        raise MeasurementError("the threshold record is empty or its columns differ in length")
    if not all(np.all(np.isfinite(values)) for values in (time, hold, clock, output)):
        raise MeasurementError("the threshold record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the threshold record's time does not rise")
    high = clock > vdd / 2
    rises = np.nonzero(~high[:-1] & high[1:])[0] + 1
    falls = np.nonzero(high[:-1] & ~high[1:])[0] + 1
    levels, results = [], []
    for rise in rises[time[rises] > start]:
        later = falls[falls > rise]
        if later.size == 0:
            break
        levels.append(np.interp(time[rise - 1] - LEVEL_LEAD, time, hold))
        results.append(output[later[0] - 1] > vdd / 2)
    return np.array(levels), np.array(results, dtype=bool)


def threshold_from_decisions(levels, results):
    """Midpoint between the highest level decided low and the lowest decided high, on a rising ramp."""
    levels = np.asarray(levels, dtype=float)
    results = np.asarray(results, dtype=bool)
    if levels.size < 2 or levels.size != results.size:
        raise MeasurementError("the threshold run gave fewer than two decisions")
    if np.any(np.diff(levels) <= 0):
        raise MeasurementError("the hold node did not rise from one decision to the next")
    flips = np.count_nonzero(results[1:] != results[:-1])
    if not results.any() or results.all():
        raise MeasurementError("the comparator did not flip within the ramp, so its threshold is outside it")
    if flips != 1 or results[0]:
        raise MeasurementError("the comparator's decisions do not go once from low to high as the hold node rises")
    first_high = int(np.argmax(results))
    return 0.5 * (levels[first_high - 1] + levels[first_high])


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing: ngspice wrote no record")
    lines = path.read_text().splitlines()
    if not lines:
        raise SimulationError(f"{path} is empty")
    header = [name.lower() for name in lines[0].split()]
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} holds a line that is not numbers: {error}") from None
    columns = []
    for name in names:
        if name not in header:
            raise SimulationError(f"{path} has no column {name}")
        columns.append(data[:, header.index(name)])
    return columns


def comparator(folder):
    """Threshold on the hold node (VCMP plus the preamp's and StrongARM's offsets) and input noise, in volts."""
    vdd, vref = supply_levels()
    log = run_deck(folder, "comparator", "Sopulse comparator threshold and input noise on the hold node",
                   comparator_deck(vdd, vref))
    balance, gain, output_noise = need(figures(log), ["balance_v", "preamp_gain", "output_noise_v"],
                                       "comparator.sp")
    if gain < 1:
        raise SimulationError(f"the preamp's gain is {gain:.3g}, so its noise cannot be referred to its input")
    columns = read_columns(Path(folder) / "threshold.txt", ["time", "v(hold)", "v(clk)", "v(cmp)"])
    threshold = threshold_from_decisions(*decisions(*columns, vdd, SWEEP_START))
    return {"threshold_v": threshold, "noise_v": output_noise / gain, "balance_v": balance, "preamp_gain": gain}
