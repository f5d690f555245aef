# ============================================================================
# model_params.py  block runs that give the model its parameters
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from cdc import converter, gain, records
from runs import ROOT, capacitances, check_log, fill

BOLTZMANN = 1.380649e-23
SAMPLE = 1e-6

# Names and order of the parameter file
NAMES = ["vdd", "c0_high", "c0_low", "cfb", "cbit0", "cbit1", "cbit2", "cbit3", "cbit4", "cp",
         "cint", "k2", "a1", "a2", "gain1", "settle1", "q_offset", "noise_q", "ktc_q", "ota_offset"]

# DAC run: each setting is made while the plates are down, then the plate
# control named rises and falls. The trim bits are set one at a time over
# th high, so each bit reads as the difference from c0_high.
DAC_SETTINGS = [("c0_low", "p", ()), ("c0_high", "p", ("th",)),
                ("cbit0", "p", ("th", "t0")), ("cbit1", "p", ("th", "t1")), ("cbit2", "p", ("th", "t2")),
                ("cbit3", "p", ("th", "t3")), ("cbit4", "p", ("th", "t4")), ("feedback", "f", ())]
DAC_STATIC = ("th", "t0", "t1", "t2", "t3", "t4")
DAC_STEP = 150e-9
DAC_EDGE = 1e-9
DAC_READ = 2e-9
DAC_EARLY = 50e-9
DAC_SETTLED = 1e-15
DAC_SIDES = ("a", "b")

# int1 run: ten reset samples, then one plate level a sample. Samples 2 and 3
# are the largest phase-2 charge, 5 pC a side, up to and down from the top of
# the output window (int1_step's steps). Samples 4 to 8 walk the outputs over
# the +-0.42 V differential range that the loop visits (int1_gain's range).
INT1_WARMUP = 10
INT1_PLATES = [0.0413, 0.1667, -0.1667, 0.1335, -0.175, -0.175, 0.175, -0.0875]
INT1_LARGE = [2, 3]
INT1_GAIN_READS = range(4, 10)
ISLAND_RAMP = (2e-6, 40e-9)

# int2 and quantizer run: y1 differential levels a sample, then the trip
# point search with int2 held in reset
INT2_WARMUP = 8
INT2_LEVELS = [0.1, 0.1, 0.1, 0.1, -0.1, -0.1, -0.1, -0.1]
SEARCH_STEPS = 8
SEARCH_FIRST = 8e-3
SEARCH_CHECK = 2e-3

# noise run
NOISE_WARMUP = 8
NOISE_START = 10e3
NOISE_STOP = 10e9
NOISE_TAIL = 0.01
POLY_TOLERANCE = 0.2

# kT/C of phase 1 per side: the largest electrode, its node and every DAC
# top plate (C0 with the search cell, full trim and 2 Cfb)
ELECTRODE = 16e-12


class ParameterError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Running decks
# ----------------------------------------------------------------------------

def phase_lag(vdd):
    """Lag of one delay chain of the phase generator, as the int1 benches take it."""
    return 6e-9 if vdd < 1.7 else (3.5e-9 if vdd < 1.9 else 2.5e-9)


def without_stops(text, stops):
    """The log with the lines of its own 'stop when' breaks taken out.

    ngspice reports every break of a control block as an interrupted
    simulation, so a deck must show exactly as many as it sets, and any
    other interruption stays in the log for the error check.
    """
    pattern = r"(?im)^(?:run )?simulation interrupted[ \t]*$"
    found = len(re.findall(pattern, text))
    if found != stops:
        raise ParameterError(f"{found} interrupted runs in the log, expected {stops}")
    return re.sub(pattern, "", text)


def run_deck(deck, folder, name, stops=0):
    """Run one deck in batch mode and return its log and CPU seconds."""
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder,
                                   stdout=output, stderr=subprocess.STDOUT)
        _pid, status, usage = os.wait4(process.pid, 0)
    checked = folder / f"{name}.checked.log"
    checked.write_text(without_stops(log.read_text(errors="replace"), stops))
    check_log(checked, os.waitstatus_to_exitcode(status))
    return log, usage.ru_utime + usage.ru_stime


def logged(log, names):
    return {name: records.logged_value(log, name) for name in names}


def seconds(value):
    return f"{value * 1e9:.3f}n"


def reset_pulses(samples, level, held_from=None):
    """PWL corners of a reset that follows phase 1 for the first samples,
    and is held from the start of phase 1 of sample held_from on."""
    points = ["0 0"]
    for index in range(samples):
        rise = index * SAMPLE + 125e-9
        points += [f"{seconds(rise)} 0", f"{seconds(rise + 1e-9)} {level}",
                   f"{seconds(rise + 375e-9)} {level}", f"{seconds(rise + 376e-9)} 0"]
    if held_from is not None:
        rise = held_from * SAMPLE + 125e-9
        points += [f"{seconds(rise)} 0", f"{seconds(rise + 1e-9)} {level}"]
    return "\n+ ".join(points)


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ParameterError(f"{what}: empty or not finite")
    return values


def integrator_capacitance(island, plates, ends, outputs):
    """Cint per side from island steps and the output change that each gave.

    A differential plate step 2p on an island C, whose tops end phase 2 at a
    summing-node difference e, delivers C (2p - e) of differential charge,
    and the differential output moves by that over Cint. Each step must
    agree with the fit within 3 %.
    """
    plates, ends, outputs = (finite(values, "int1 steps") for values in (plates, ends, outputs))
    if not plates.shape == ends.shape == outputs.shape:
        raise ParameterError("int1 steps: plates, ends and outputs differ in length")
    if island <= 0:
        raise ParameterError("int1 steps: the island capacitance is not positive")
    charge = island * (2 * plates - ends)
    if np.any(outputs == 0):
        raise ParameterError("int1 steps: a step left the output where it was")
    fit = abs(np.sum(charge * outputs) / np.sum(outputs ** 2))
    each = np.abs(charge / outputs)
    if np.any(np.sign(charge / outputs) != np.sign(charge[0] / outputs[0])):
        raise ParameterError("int1 steps: the output moved the wrong way in a step")
    if np.any(np.abs(each / fit - 1) > 0.03):
        raise ParameterError(f"int1 steps: charge over output spreads from {each.min():.4g} to {each.max():.4g} F")
    return fit


def settling_fraction(plates, ends, holds):
    """Worst fraction of a step's charge still on the island when phase 2 ends."""
    plates, ends, holds = (finite(values, "int1 settling") for values in (plates, ends, holds))
    if np.any(plates == 0):
        raise ParameterError("int1 settling: a step has no size")
    return float(np.max(np.abs((ends - holds) / (2 * plates))))


def dc_gain(outputs, errors):
    """The lesser chord gain of output over summing-node difference, as int1_gain reads it."""
    low, high = gain.chord_gains(finite(outputs, "int1 gain"), finite(errors, "int1 gain"))
    return min(low, high)


def offset_at_zero(outputs, errors):
    """Summing-node difference where the line through the reads crosses zero output."""
    outputs, errors = finite(outputs, "int1 offset"), finite(errors, "int1 offset")
    if np.ptp(outputs) == 0:
        raise ParameterError("int1 offset: the reads span no output range")
    _slope, intercept = np.polyfit(outputs, errors, 1)
    return float(intercept)


def linear_weights(columns, target):
    """Least-squares weights of the columns and a constant that give target."""
    matrix = np.column_stack([finite(column, "fit") for column in columns] + [np.ones(len(target))])
    target = finite(target, "fit")
    if matrix.shape[0] != target.shape[0]:
        raise ParameterError("fit: columns and target differ in length")
    if matrix.shape[0] <= matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ParameterError("fit: the reads cannot separate the weights")
    weights, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    return weights[:-1], weights[-1]


def int2_gain(inputs, holds):
    """k2 from int1 levels and the int2 output before and after each sample."""
    inputs, holds = finite(inputs, "k2"), finite(holds, "k2")
    if holds.shape[0] != inputs.shape[0] + 1:
        raise ParameterError("k2: expected one more output read than input level")
    (slope,), _constant = linear_weights([inputs], np.diff(holds))
    return float(slope)


def sum_weights(first, second, summed):
    """a1 and a2 at the quantizer's summed input."""
    (weight1, weight2), _constant = linear_weights([first, second], summed)
    return float(weight1), float(weight2)


def search_trip(decisions, first_step):
    """Trip point that the successive approximation of the control block reaches.

    Each decision is taken at the level before it. A one means the summed input
    is below the trip point, so the level rises.
    """
    level, step = 0.0, first_step
    for decision in decisions:
        if decision not in (0, 1):
            raise ParameterError(f"trip search: decision {decision} is not 0 or 1")
        level += step if decision else -step
        step /= 2
    return level


def integrated_noise(frequency, density, tail=NOISE_TAIL):
    """rms of a noise density (per root hertz) over the frequencies given.

    The integral is taken in log frequency, where a density falling as a power
    of frequency is smooth. It must have converged: the last decade may hold
    no more than tail of the power.
    """
    frequency, density = finite(frequency, "noise"), finite(density, "noise")
    if frequency.shape != density.shape or len(frequency) < 3:
        raise ParameterError("noise: frequency and density differ or are too short")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ParameterError("noise: frequencies are not positive and rising")
    if np.any(density < 0):
        raise ParameterError("noise: a density is negative")
    logf = np.log(frequency)
    power = density ** 2 * frequency
    steps = np.diff(logf) * (power[1:] + power[:-1]) / 2
    total = float(np.sum(steps))
    if total <= 0:
        raise ParameterError("noise: no power")
    last = frequency[1:] > frequency[-1] / 10
    if np.sum(steps[last]) > tail * total:
        raise ParameterError("noise: the density has not fallen off by the last frequency")
    return math.sqrt(total)


def ktc_charge(capacitance, temp_celsius):
    """Per-side charge that sqrt(kTC) on each side adds to the differential charge."""
    if capacitance <= 0:
        raise ParameterError("kT/C: the capacitance is not positive")
    return math.sqrt(BOLTZMANN * (temp_celsius + 273.15) * capacitance / 2)


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def write_parameters(path, values):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"parameters: {', '.join(missing)} missing")
    lines = []
    for name in NAMES:
        value = float(values[name])
        if not math.isfinite(value):
            raise ParameterError(f"parameters: {name} is not finite")
        lines.append(f"{name:<12s} {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter file")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in NAMES or words[0] in values:
            raise ParameterError(f"{path}: unreadable line '{line.strip()}'")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise ParameterError(f"{path}: '{line.strip()}' holds no number") from None
        if not math.isfinite(values[words[0]]):
            raise ParameterError(f"{path}: {words[0]} is not finite")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path}: {', '.join(missing)} missing")
    return values


# ----------------------------------------------------------------------------
# int1: Cint, DC gain, settling and offset
# ----------------------------------------------------------------------------

def int1_schedule(vdd):
    """Plate corners of the island source and the read instants."""
    lag = phase_lag(vdd)
    start = INT1_WARMUP * SAMPLE
    points = ["0 0"]
    for index, level in enumerate(INT1_PLATES, start=1):
        rise = start + index * SAMPLE + 500e-9 + 3 * lag
        fall = start + (index + 1) * SAMPLE + 125e-9 + 3 * lag
        points += [f"{seconds(rise)} 0", f"{seconds(rise + 2e-9)} {level}",
                   f"{seconds(fall)} {level}", f"{seconds(fall + 2e-9)} 0"]
    reads = []
    for index in range(len(INT1_PLATES) + 2):
        hold = start + index * SAMPLE + 480e-9
        reads.append(f".meas tran hold_y_{index} find v(ydiff) at={seconds(hold)}")
        reads.append(f".meas tran hold_s_{index} find v(sdiff) at={seconds(hold)}")
    for index in range(1, len(INT1_PLATES) + 1):
        end = start + index * SAMPLE + 999e-9
        reads.append(f".meas tran end_s_{index} find v(sdiff) at={seconds(end)}")
    return lag, start, points, reads


def measure_int1(folder, header, netlist, vdd):
    lag, start, points, reads = int1_schedule(vdd)
    ramp_start, ramp = ISLAND_RAMP
    deck = folder / "model_int1.sp"
    deck.write_text(fill(ROOT / "benches" / "model_int1.sp", {
        "HEADER": header, "NETLIST": netlist, "LOADS": ROOT / "benches" / "int1_loads.sp",
        "PH1D": seconds(125e-9 + lag), "PH2D": seconds(625e-9 + lag),
        "RESET": reset_pulses(INT1_WARMUP, vdd),
        "PLATE": "\n+ ".join(points),
        "RAMP_START": seconds(ramp_start), "RAMP_STOP": seconds(ramp_start + ramp),
        "WINDOW_START": seconds(ramp_start + ramp / 4), "WINDOW_END": seconds(ramp_start + 3 * ramp / 4),
        "END": seconds(start + (len(INT1_PLATES) + 2) * SAMPLE), "READS": "\n".join(reads)}))
    log, cpu = run_deck(deck, folder, "model_int1")

    count = len(INT1_PLATES)
    names = ["island_current"] + [f"hold_{kind}_{index}" for index in range(count + 2) for kind in "ys"]
    names += [f"end_s_{index}" for index in range(1, count + 1)]
    value = logged(log, names)
    island = converter.ramp_capacitance(value["island_current"], ramp, 1.0)

    hold_y = np.array([value[f"hold_y_{index}"] for index in range(count + 2)])
    hold_s = np.array([value[f"hold_s_{index}"] for index in range(count + 2)])
    end_s = np.array([value[f"end_s_{index}"] for index in range(1, count + 1)])
    plates = np.array(INT1_PLATES)

    # sample k's charge shows in the hold of sample k + 1
    cint = integrator_capacitance(island, plates, end_s, np.diff(hold_y)[1:])
    large = [index - 1 for index in INT1_LARGE]
    settle1 = settling_fraction(plates[large], end_s[large], hold_s[[index + 1 for index in INT1_LARGE]])
    reads = list(INT1_GAIN_READS)
    gain1 = dc_gain(hold_y[reads], hold_s[reads])
    offset = offset_at_zero(hold_y[reads], hold_s[reads])
    return {"cint": cint, "gain1": gain1, "settle1": settle1, "ota_offset": offset,
            "island": island}, cpu


# ----------------------------------------------------------------------------
# int2 and quantizer: k2, a1, a2 and the trip point
# ----------------------------------------------------------------------------

def measure_int2(folder, header, netlist, vdd):
    lag = phase_lag(vdd)
    start = INT2_WARMUP * SAMPLE
    count = len(INT2_LEVELS)
    held = INT2_WARMUP + count + 2
    search_start = held * SAMPLE + 800e-9

    # level k reaches the phase 1 of sample k, and sample 0 sees none
    points = ["0 0"]
    for index, level in enumerate(INT2_LEVELS + [0.0], start=1):
        change = start + (index - 1) * SAMPLE + 800e-9
        before = INT2_LEVELS[index - 2] / 2 if index > 1 else 0.0
        points += [f"{seconds(change)} {before}", f"{seconds(change + 2e-9)} {level / 2}"]
    reads = []
    for index in range(1, count + 2):
        instant = seconds(start + index * SAMPLE + 245e-9)
        for name in ("y1d", "y2d", "sumd"):
            reads.append(f"meas tran {name}_{index} find v({name}) at={instant}")

    deck = folder / "model_int2.sp"
    deck.write_text(fill(ROOT / "benches" / "model_int2.sp", {
        "HEADER": header, "NETLIST": netlist,
        "PH1D": seconds(125e-9 + lag), "PH2D": seconds(625e-9 + lag),
        "RESET": reset_pulses(INT2_WARMUP, vdd, held), "HALF": "\n+ ".join(points),
        "SEARCH_START": seconds(search_start), "SEARCH_STEPS": SEARCH_STEPS,
        "SEARCH_FIRST": SEARCH_FIRST, "SEARCH_CHECK": SEARCH_CHECK,
        "END": seconds(search_start + (SEARCH_STEPS + 3) * SAMPLE), "READS": "\n".join(reads)}))
    log, cpu = run_deck(deck, folder, "model_int2", stops=SEARCH_STEPS + 3)

    names = [f"{name}_{index}" for index in range(1, count + 2) for name in ("y1d", "y2d", "sumd")]
    names += [f"decision_{index}" for index in range(SEARCH_STEPS)]
    names += ["search_level", "search_y2", "check_above", "check_below"]
    value = logged(log, names)
    y1 = np.array([value[f"y1d_{index}"] for index in range(1, count + 2)])
    y2 = np.array([value[f"y2d_{index}"] for index in range(1, count + 2)])
    summed = np.array([value[f"sumd_{index}"] for index in range(1, count + 2)])

    k2 = int2_gain(y1[:-1], y2)
    a1, a2 = sum_weights(y1, y2, summed)

    decisions = [int(value[f"decision_{index}"]) for index in range(SEARCH_STEPS)]
    trip = search_trip(decisions, SEARCH_FIRST)
    if abs(trip - value["search_level"]) > 1e-9:
        raise ParameterError(f"trip search: the deck reached {value['search_level']:g} V, the decisions give {trip:g} V")
    if (value["check_above"], value["check_below"]) != (0, 1):
        raise ParameterError("trip search: the decisions either side of the trip point are wrong")
    q_offset = a1 * trip + a2 * value["search_y2"]
    return {"k2": k2, "a1": a1, "a2": a2, "q_offset": q_offset, "trip": trip}, cpu


# ----------------------------------------------------------------------------
# int1 noise in phase 2 and kT/C of phase 1
# ----------------------------------------------------------------------------

def cmfb_node(netlist):
    """OTA1's CMFB node inside int1, as the extracted or the schematic netlist names it."""
    text = Path(netlist).read_text(errors="replace")
    body = re.search(r"(?ims)^\.subckt\s+int1\s.*?^\.ends", text)
    if not body:
        raise ParameterError(f"{netlist}: no subcircuit int1")
    if re.search(r"(?i)\bxota_vcmfb\b", body.group(0)):
        return "xdut.xota_vcmfb"
    if re.search(r"(?im)^x\S*\s.*\bota1\s*$", body.group(0)):
        return "xdut.xota.vcmfb"
    raise ParameterError(f"{netlist}: int1 has no OTA1 CMFB node")


def measure_noise(folder, header, netlist, vdd, temp):
    lag = phase_lag(vdd)
    ramp_start, ramp = ISLAND_RAMP
    deck = folder / "model_noise.sp"
    deck.write_text(fill(ROOT / "benches" / "model_noise.sp", {
        "HEADER": header, "NETLIST": netlist, "LOADS": ROOT / "benches" / "int1_loads.sp",
        "PH1D": seconds(125e-9 + lag), "PH2D": seconds(625e-9 + lag), "CMFB": cmfb_node(netlist),
        "RAMP_START": seconds(ramp_start), "RAMP_STOP": seconds(ramp_start + ramp),
        "WINDOW_START": seconds(ramp_start + ramp / 4), "WINDOW_END": seconds(ramp_start + 3 * ramp / 4),
        "LEVEL": seconds((NOISE_WARMUP - 1) * SAMPLE + 990e-9), "END": seconds(NOISE_WARMUP * SAMPLE),
        "VDD": vdd, "POINTS": 20, "START": NOISE_START, "STOP": NOISE_STOP}))
    log, cpu = run_deck(deck, folder, "model_noise")

    value = logged(log, ["island_current", "level_y1a", "level_y1b", "level_sa",
                         "op_y1a", "op_y1b", "op_sa", "onoise_total", "poly_product"])
    island = converter.ramp_capacitance(value["island_current"], ramp, 1.0)

    # the held operating point must be the transient's phase 2
    for name in ("y1a", "y1b", "sa"):
        if abs(value[f"op_{name}"] - value[f"level_{name}"]) > 0.02:
            raise ParameterError(f"noise: {name} sits at {value[f'op_{name}']:.4f} V in the noise run, "
                                 f"{value[f'level_{name}']:.4f} V in phase 2")

    thermal = 4 * BOLTZMANN * (temp + 273.15)
    if abs(value["poly_product"] / thermal - 1) > POLY_TOLERANCE:
        raise ParameterError(f"noise: res_high_po gives {value['poly_product'] / thermal:.3f} of 4kT")

    spectrum = records.read(folder / "model_noise.txt", ["density"])
    rms = integrated_noise(spectrum["time"], spectrum["density"])
    if abs(rms / value["onoise_total"] - 1) > 0.05:
        raise ParameterError(f"noise: {rms:.4g} V against ngspice's own {value['onoise_total']:.4g} V")
    return {"noise_q": island * rms / 2, "noise_v": rms, "island_noise": island}, cpu


def ktc_capacitance(dac, cp):
    """Capacitance sampled per side at the end of phase 1."""
    return ELECTRODE + cp + dac.top_plates()


# ----------------------------------------------------------------------------
# Front-end DACs: C0, search cell, trim bits and Cfb
# ----------------------------------------------------------------------------

def pwl(changes, vdd):
    """PWL corners of a control that starts low and takes each (time, high) change."""
    points, level = ["0 0"], 0.0
    for instant, high in changes:
        points += [f"{seconds(instant)} {level:g}", f"{seconds(instant + DAC_EDGE)} {vdd if high else 0:g}"]
        level = vdd if high else 0.0
    return " ".join(points)


def dac_schedule(vdd):
    """Control sources, read lines and the end time of the DAC run.

    Setting j is made at (1 + 3j) steps, its plate control rises one step
    later and falls one step after that. Every edge is read just before it,
    just before the next one, and DAC_EARLY before that to show it settled.
    """
    changes = {name: [] for name in ("p", "f") + DAC_STATIC}
    edges = []
    for index, (_name, plate, static) in enumerate(DAC_SETTINGS):
        start = (1 + 3 * index) * DAC_STEP
        for control in DAC_STATIC:
            changes[control].append((start, control in static))
        changes[plate] += [(start + DAC_STEP, True), (start + 2 * DAC_STEP, False)]
        edges += [start + DAC_STEP, start + 2 * DAC_STEP]

    sources = [f"V{name:<5} {name:<5} 0 pwl({pwl(changes[name], vdd)})" for name in changes]
    reads = []
    for index, edge in enumerate(edges):
        for side in DAC_SIDES:
            for kind, instant in (("before", edge - DAC_READ), ("early", edge + DAC_STEP - DAC_EARLY),
                                  ("after", edge + DAC_STEP - DAC_READ)):
                reads.append(f".meas tran q{side}_{index}_{kind} find v(q{side}) at={seconds(instant)}")
    end = (1 + 3 * len(DAC_SETTINGS)) * DAC_STEP
    return "\n".join(sources), "\n".join(reads), end


def edge_charges(reads, side, count):
    """Charge of each edge on one side, in coulombs, from the meter reads in volts.

    An edge must have settled: its meter may move by no more than
    DAC_SETTLED over the last DAC_EARLY before the next edge.
    """
    charges = []
    for index in range(count):
        before, early, after = (reads[f"q{side}_{index}_{kind}"] * 1e-12 for kind in ("before", "early", "after"))
        if not all(math.isfinite(value) for value in (before, early, after)):
            raise ParameterError(f"DAC: edge {index} of side {side} is not finite")
        if abs(after - early) > DAC_SETTLED:
            raise ParameterError(f"DAC: edge {index} of side {side} still moved {(after - early) * 1e15:.2f} fC "
                                 f"in its last {DAC_EARLY * 1e9:.0f} ns")
        charges.append(after - before)
    return charges


def dac_capacitances(charges, vdd):
    """C0, the trim bits and Cfb of one side from its edge charges.

    Each setting gives a rise and a fall. Half their difference is the
    charge that the plate control moves, with any steady leakage taken out,
    and over VDD the capacitance. A setting's fall must return its rise
    within 2 %, or the plates did not come back to where they started.
    """
    if len(charges) != 2 * len(DAC_SETTINGS):
        raise ParameterError(f"DAC: {len(charges)} edge charges, expected {2 * len(DAC_SETTINGS)}")
    if vdd <= 0:
        raise ParameterError("DAC: the supply is not positive")
    moved = {}
    for index, (name, _plate, _static) in enumerate(DAC_SETTINGS):
        rise, fall = charges[2 * index], charges[2 * index + 1]
        scale = max(abs(rise), abs(fall), DAC_SETTLED)
        if abs(rise + fall) > 0.02 * scale + DAC_SETTLED:
            raise ParameterError(f"DAC: {name} rose by {rise * 1e15:.2f} fC and fell by {-fall * 1e15:.2f} fC")
        moved[name] = (rise - fall) / 2 / vdd

    values = {"c0_low": moved["c0_low"], "c0_high": moved["c0_high"], "cfb": moved["feedback"] / 2}
    for bit in range(converter.TRIM_BITS):
        values[f"cbit{bit}"] = moved[f"cbit{bit}"] - moved["c0_high"]
    if values["cfb"] <= 0:
        raise ParameterError(f"DAC: the feedback plate moved {moved['feedback'] * vdd * 1e15:.2f} fC")
    return values


def measure_dac(folder, header, netlist, vdd):
    """DAC capacitances of each side, as the top plates receive them."""
    sources, reads, end = dac_schedule(vdd)
    deck = folder / "model_dac.sp"
    deck.write_text(fill(ROOT / "benches" / "model_dac.sp", {
        "HEADER": header, "NETLIST": netlist, "CONTROLS": sources, "READS": reads, "END": seconds(end)}))
    log, cpu = run_deck(deck, folder, "model_dac")
    return dac_from_log(log, vdd), cpu


def dac_from_log(log, vdd):
    """DAC values of each side from the meter reads in a log."""
    count = 2 * len(DAC_SETTINGS)
    names = [f"q{side}_{index}_{kind}" for side in DAC_SIDES for index in range(count)
             for kind in ("before", "early", "after")]
    value = logged(log, names)
    return {side: dac_capacitances(edge_charges(value, side, count), vdd) for side in DAC_SIDES}


def differential(sides):
    """Each DAC value as the differential mode sees it, the mean of the sides."""
    return {name: sum(side[name] for side in sides.values()) / len(sides) for name in sides[DAC_SIDES[0]]}


# ----------------------------------------------------------------------------
# All parameters at one corner
# ----------------------------------------------------------------------------

def header_temperature(header):
    """The .temp line of the sign-off header, in degrees Celsius."""
    found = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", Path(header).read_text(errors="replace"))
    if len(found) != 1:
        raise ParameterError(f"{header}: expected one .temp line, found {len(found)}")
    return float(found[0])


def measure(folder, header, netlist, vdd, cpu=None, details=None):
    """Every model parameter at this corner, in SI units. cpu, if given,
    receives each deck's CPU seconds, and details the DAC values of each
    side and the standalone unit cells."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    temp = header_temperature(header)
    times = {} if cpu is None else cpu

    before = os.times()
    cu, ch, cp1, cp2 = capacitances(folder, header, netlist, vdd)
    after = os.times()
    times["capacitances"] = (after.children_user - before.children_user) + (after.children_system - before.children_system)

    sides, times["model_dac"] = measure_dac(folder, header, netlist, vdd)
    dac_values = differential(sides)
    if details is not None:
        details.update({f"{name}_{side}": value for side, values in sides.items() for name, value in values.items()})
        details.update({"cell_cu": cu, "cell_ch": ch})

    int1, times["model_int1"] = measure_int1(folder, header, netlist, vdd)
    int2, times["model_int2"] = measure_int2(folder, header, netlist, vdd)
    noise, times["model_noise"] = measure_noise(folder, header, netlist, vdd, temp)

    cp = (cp1 + cp2) / 2
    dac = converter.Dac.from_values(dac_values)
    return {"vdd": vdd, **dac_values, "cp": cp,
            "cint": int1["cint"], "k2": int2["k2"], "a1": int2["a1"], "a2": int2["a2"],
            "gain1": int1["gain1"], "settle1": int1["settle1"], "q_offset": int2["q_offset"],
            "noise_q": noise["noise_q"], "ktc_q": ktc_charge(ktc_capacitance(dac, cp), temp),
            "ota_offset": int1["ota_offset"]}
