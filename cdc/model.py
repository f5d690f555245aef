# ============================================================================
# model.py  real-number model runs in Icarus and their figures
# ============================================================================

import json
import math
import resource
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from cdc import bitstream, converter

ROOT = Path(__file__).resolve().parent.parent

SOURCES = [
    ROOT / "rtl" / "cell_models.sv",
    ROOT / "rtl" / "cdc_logic.sv",
    ROOT / "model" / "cdc_model.sv",
    ROOT / "model" / "model_tb.sv",
]

PARAMETERS = ("vdd", "c0_high", "c0_low", "cfb", "cbit0", "cbit1", "cbit2", "cbit3", "cbit4", "cp",
              "cint", "k2", "a1", "a2", "gain1", "settle1", "q_offset", "noise_q", "ktc_q", "ota_offset")

CONVERSION = 1000
MISMATCH = 1.01

# sensor of the specification's rows
COUPLING = 500e-15
INTERFERER = 1.0
INTERFERER_HZ = 1500.0
ELECTRODE = 8e-12

# run lengths and seeds
NOISE_CONVERSIONS = 100
NOISE_SEED = 11
REJECTION_PHASES = 8
TRIM_DRAWS = 200
TRIM_SEED = 20261219
TRIM_LIMIT = 0.2e-12
BASELINE_MIN = 2e-12
BASELINE_SPAN = 6e-12
OFFSET_TEST = 3e-3
OFFSET_INPUTS = 4
SWEEP = np.linspace(-1.2e-12, 1.2e-12, 13)
SWEEP_CODE = 12
WINDOW = 0.25
MODULATOR_SAMPLES = 200
CURVE_FREQUENCIES = (50.0, 150.0, 500.0, 1500.0, 5000.0, 15000.0, 50000.0)
CURVE_PHASES = 4


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def check_parameters(values):
    missing = [name for name in PARAMETERS if name not in values]
    extra = sorted(set(values) - set(PARAMETERS))
    if missing or extra:
        raise ModelError(f"model: parameters missing {missing}, unknown {extra}")
    for name in PARAMETERS:
        if not math.isfinite(float(values[name])):
            raise ModelError(f"model: parameter {name} is not a finite number")


def write_parameters(path, values):
    check_parameters(values)
    lines = [f"{name:<12}{float(values[name]):.9g}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """name value lines, '#' comments; anything else fails."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ModelError(f"model: line {number} of {path} is not 'name value'")
        if words[0] in values:
            raise ModelError(f"model: {words[0]} is given twice in {path}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise ModelError(f"model: line {number} of {path} holds no number") from None
    check_parameters(values)
    return values


def dac(values):
    return converter.Dac.from_values(values)


def feedback(values):
    return values["cfb"]


def electrode_for(cx_input, cp):
    """E1 of a pair with E2 = 1.01 E1 whose Cx' is cx_input."""
    cx = cx_input - cp / 2
    if cx <= 0:
        raise ModelError("model: the input capacitance is below Cp/2")
    return cx * (1 + MISMATCH) / MISMATCH


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Stimulus:
    cs1: float
    cs2: float
    cip: float = 0.0
    vi: float = 0.0
    fi: float = INTERFERER_HZ
    phase: float = 0.0
    noise: bool = False
    seed: int = 1

    def plusargs(self):
        return [f"+cs1={self.cs1:.9g}", f"+cs2={self.cs2:.9g}", f"+cip={self.cip:.9g}",
                f"+vi={self.vi:.9g}", f"+fi={self.fi:.9g}", f"+phase={self.phase:.9g}",
                f"+noise={int(self.noise)}", f"+seed={self.seed}"]


def pair(cs1, noise=False, seed=1):
    return Stimulus(cs1=cs1, cs2=MISMATCH * cs1, noise=noise, seed=seed)


@dataclass
class Record:
    bits: np.ndarray
    frames: np.ndarray
    states: np.ndarray | None    # y1a, y1b, y2a, y2b after each sample
    trim: int | None


def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "model_tb", "-o", str(binary)]
                            + [str(source) for source in SOURCES], capture_output=True, text=True)
    if result.returncode != 0 or not binary.exists():
        raise ModelError(f"model: iverilog failed\n{result.stdout}{result.stderr}")
    return binary


def read_record(path, samples, states):
    """The harness's lines: 's bs frame [y1a y1b y2a y2b]', 't code', 'e count'."""
    bits, frames, rows, trim, ended = [], [], [], None, None
    width = 7 if states else 3
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        try:
            if ended is not None:
                raise ModelError("a line after the end line")
            if words and words[0] == "s" and len(words) == width:
                if words[1] not in ("0", "1") or words[2] not in ("0", "1"):
                    raise ModelError("a bit is not 0 or 1")
                bits.append(int(words[1]))
                frames.append(int(words[2]))
                if states:
                    rows.append([float(word) for word in words[3:]])
            elif words and words[0] == "t" and len(words) == 2 and trim is None:
                trim = int(words[1])
            elif words and words[0] == "e" and len(words) == 2:
                ended = int(words[1])
            else:
                raise ModelError(f"unexpected line '{line}'")
        except ValueError:
            raise ModelError(f"model: line {number} of {path} is garbled") from None
        except ModelError as error:
            raise ModelError(f"model: line {number} of {path}: {error}") from None
    if ended is None:
        raise ModelError(f"model: {path} has no end line")
    if ended != len(bits) or len(bits) != samples:
        raise ModelError(f"model: {path} holds {len(bits)} samples against {samples}")
    frames = np.array(frames, dtype=int)
    expected = (np.arange(samples) % CONVERSION == 0).astype(int)
    if np.any(frames != expected):
        raise ModelError(f"model: FRAME in {path} is not high exactly once every {CONVERSION} samples")
    return Record(bits=np.array(bits, dtype=int), frames=frames,
                  states=np.array(rows) if states else None, trim=trim)


class Model:
    """One parameter set, run through the compiled harness."""

    def __init__(self, binary, folder, values, name="model"):
        self.binary = Path(binary)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.values = dict(values)
        self.name = name
        self.parameter_file = self.folder / f"{name}.params"
        write_parameters(self.parameter_file, self.values)
        self.cpu = {}
        self.runs = 0

    def variant(self, name, **changes):
        return Model(self.binary, self.folder, {**self.values, **changes}, name)

    def run(self, stimulus, samples, trim=None, calibrate=False, states=False, label="run"):
        if (trim is None) == (not calibrate):
            raise ModelError("model: give a trim code or the search, not both")
        self.runs += 1
        out = self.folder / f"{self.name}_{self.runs}.txt"
        command = ["vvp", "-n", str(self.binary), f"+params={self.parameter_file}", f"+out={out}",
                   f"+samples={samples}"] + stimulus.plusargs()
        command.append("+cal" if calibrate else f"+trim={trim}")
        if states:
            command.append("+states")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(command, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[label] = self.cpu.get(label, 0.0) + (after.ru_utime - before.ru_utime
                                                      + after.ru_stime - before.ru_stime)
        text = result.stdout + result.stderr
        if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
            raise ModelError(f"model: vvp failed ({result.returncode})\n{text}")
        record = read_record(out, samples, states)
        out.unlink()
        if calibrate and record.trim is None:
            raise ModelError("model: the search reported no trim code")
        return record


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def conversions(bits):
    bits = np.asarray(bits)
    if bits.size == 0 or bits.size % CONVERSION:
        raise ModelError(f"model: {bits.size} bits are not whole conversions")
    return bits.reshape(-1, CONVERSION)


def results(values, bits):
    """Cr = Cx' - Ct of each conversion from its CoI2 mean."""
    return np.array([(bitstream.coi2(block) - 0.5) * 2 * feedback(values) for block in conversions(bits)])


def charge_gain(values, cx_input, code):
    """int1's delivered fraction of a sample's charge (finite gain and settling)."""
    network = dac(values)
    island = 2 * (cx_input - values["cp"] / 2) + values["cp"] + network.c0_high + 2 * network.cfb + network.switched(code)
    ratio = island / values["cint"]
    return (1 - values["settle1"]) / (1 + (1 + ratio) / values["gain1"])


def corrected_results(values, record, cx_input, code):
    """Results with the residue of the last sample's integrator states added.

    The CoI2 sum of the bits equals the CoI2 sum of the input charge less
    y1 + y2 / k2 at the end of the conversion, so adding that residue takes
    the quantization error out. A disturbance far below one CoI2 step (about
    8 aF) is visible only this way.
    """
    if record.states is None:
        raise ModelError("model: the record holds no integrator states")
    weights = CONVERSION * (CONVERSION + 1) / 2
    plain = results(values, record.bits)
    ends = record.states.reshape(-1, CONVERSION, 4)[:, -1, :]
    residue = values["cint"] * (ends[:, 0] + ends[:, 2] / values["k2"])
    return plain + residue / (weights * values["vdd"] * charge_gain(values, cx_input, code))


def centre_input(values, residual=0.0, code=SWEEP_CODE):
    return dac(values).trim(code) + residual


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def noise(model, count=NOISE_CONVERSIONS, seed=NOISE_SEED):
    """rms of the results at a fixed input with noise on, in aF, and the
    mean result against the input residual."""
    network, cp = dac(model.values), model.values["cp"]
    cs1 = ELECTRODE
    cx_input = converter.input_capacitance(cs1, MISMATCH * cs1, cp)
    code = network.nearest_code(cx_input, 0.0)
    residual = cx_input - network.trim(code)
    record = model.run(pair(cs1, noise=True, seed=seed), count * CONVERSION, trim=code, label="noise")
    values = results(model.values, record.bits)
    return {"noise_af": float(np.std(values, ddof=1) * 1e18),
            "noise_mean_error_af": float((values.mean() - residual) * 1e18),
            "noise_results_af": [float((value - residual) * 1e18) for value in values]}


def rejection(model, phases=REJECTION_PHASES, frequency=INTERFERER_HZ):
    """Worst interferer error over phases, noise off, as
    20 log10(Cip Vi / (VDD dCx)); from the residue-corrected results and,
    for comparison, from the plain CoI2 results."""
    cs1 = ELECTRODE
    cx_input = converter.input_capacitance(cs1, MISMATCH * cs1, model.values["cp"])
    code = dac(model.values).nearest_code(cx_input, 0.0)
    quiet = pair(cs1)
    reference = model.run(quiet, CONVERSION, trim=code, states=True, label="rejection")
    base = corrected_results(model.values, reference, cx_input, code)[0]
    base_plain = results(model.values, reference.bits)[0]
    errors, plain_errors = [], []
    for index in range(phases):
        loud = replace(quiet, cip=COUPLING, vi=INTERFERER, fi=frequency,
                       phase=2 * math.pi * index / phases)
        record = model.run(loud, CONVERSION, trim=code, states=True, label="rejection")
        errors.append(corrected_results(model.values, record, cx_input, code)[0] - base)
        plain_errors.append(results(model.values, record.bits)[0] - base_plain)
    worst = max(abs(error) for error in errors)
    worst_plain = max(abs(error) for error in plain_errors)
    scale = COUPLING * INTERFERER / model.values["vdd"]
    return {"rejection_db": decibels(scale, worst), "rejection_plain_db": decibels(scale, worst_plain),
            "rejection_worst_af": worst * 1e18, "rejection_errors_af": [error * 1e18 for error in errors]}


def rejection_curve(model, frequencies=CURVE_FREQUENCIES, phases=CURVE_PHASES):
    """Worst residue-corrected rejection over a few phases at each frequency."""
    rows = []
    for frequency in frequencies:
        figures = rejection(model, phases, frequency)
        rows.append((float(frequency), figures["rejection_db"]))
    return rows


def decibels(scale, error):
    # an error of exactly zero is read as one step of float resolution
    return 20 * math.log10(scale / max(error, 1e-24))


def search(model, cx_input, label="trim"):
    """TRIM after the logic's search against the model."""
    record = model.run(pair(electrode_for(cx_input, model.values["cp"])), 0, calibrate=True, label=label)
    return record.trim


def trim_yield(model, draws=TRIM_DRAWS, seed=TRIM_SEED):
    """Share of baselines whose searched code leaves at most TRIM_LIMIT,
    with the search cell back in as in conversion."""
    network, cp = dac(model.values), model.values["cp"]
    generator = np.random.default_rng(seed)
    residuals = []
    for baseline in generator.uniform(0.0, BASELINE_SPAN, draws):
        cx_input = BASELINE_MIN + baseline + cp / 2
        code = search(model, cx_input)
        residuals.append(cx_input - network.trim(code))
    residuals = np.array(residuals)
    return {"trim_yield_pct": float(100 * np.mean(np.abs(residuals) <= TRIM_LIMIT)),
            "trim_worst_residual_ff": float(np.max(np.abs(residuals)) * 1e15),
            "trim_residuals_ff": [float(value * 1e15) for value in residuals]}


def trim_directed(model, codes=(4, 15, 27)):
    """Cx' = Ct(n) + 0.3 step must give n and Ct(n) + 0.7 step must give
    n + 1, where the step runs from Ct(n) to Ct(n + 1)."""
    network = dac(model.values)
    cases = []
    for code in codes:
        step = network.trim(code + 1) - network.trim(code)
        for fraction, expected in ((0.3, code), (0.7, code + 1)):
            found = search(model, network.trim(code) + fraction * step, label="trim_directed")
            cases.append((code, fraction, expected, found))
    return cases


def offset_shift(model, offset=OFFSET_TEST, inputs=OFFSET_INPUTS):
    """Result moved by an OTA1 offset, noise off, worst over a few inputs, in
    aF; residue-corrected and plain."""
    shifted = model.variant(f"{model.name}_offset", ota_offset=offset)
    cp = model.values["cp"]
    worst, worst_plain = 0.0, 0.0
    for residual in np.linspace(-0.6e-12, 0.6e-12, inputs):
        cx_input = centre_input(model.values, residual)
        stimulus = pair(electrode_for(cx_input, cp))
        pair_results = []
        for run in (model, shifted):
            record = run.run(stimulus, CONVERSION, trim=SWEEP_CODE, states=True, label="offset")
            pair_results.append((corrected_results(run.values, record, cx_input, SWEEP_CODE)[0],
                                 results(run.values, record.bits)[0]))
        worst = max(worst, abs(pair_results[1][0] - pair_results[0][0]))
        worst_plain = max(worst_plain, abs(pair_results[1][1] - pair_results[0][1]))
    model.cpu["offset"] = model.cpu.get("offset", 0.0) + shifted.cpu.get("offset", 0.0)
    return {"offset_shift_af": worst * 1e18, "offset_shift_plain_af": worst_plain * 1e18}


def integrator_sweep(model, residuals=SWEEP):
    """Peak of each integrator per side over one conversion, Cr from -1.2 to
    +1.2 pF, against the +-0.25 V window."""
    cp = model.values["cp"]
    rows = []
    for residual in residuals:
        cx_input = centre_input(model.values, residual)
        record = model.run(pair(electrode_for(cx_input, cp)), CONVERSION, trim=SWEEP_CODE, states=True,
                           label="sweep")
        peaks = np.max(np.abs(record.states), axis=0)
        rows.append((float(residual), float(max(peaks[0], peaks[1])), float(max(peaks[2], peaks[3])),
                     bitstream.mean(record.bits)))
    return rows


def dc_means(model, runs, cp, samples=MODULATOR_SAMPLES):
    """200-sample means of the modulator bench's inputs: runs are (name,
    electrode, code) with E2 = 1.01 E1. Each comes with its ideal mean
    from the model's own DAC."""
    network = dac(model.values)
    means = {}
    for name, cs, code in runs:
        cx_input = converter.input_capacitance(cs, MISMATCH * cs, cp)
        record = model.run(pair(cs), samples, trim=code, label="modulator")
        means[name] = (code, bitstream.mean(record.bits), network.ideal_mean(cx_input, code))
    return means


def ideal_error(model, residuals=(-0.9e-12, 0.0, 0.9e-12)):
    """Mean of one noise-free conversion against the ideal mean."""
    rows = []
    for residual in residuals:
        cx_input = centre_input(model.values, residual)
        record = model.run(pair(electrode_for(cx_input, model.values["cp"])), CONVERSION, trim=SWEEP_CODE,
                           label="ideal")
        ideal = dac(model.values).ideal_mean(cx_input, SWEEP_CODE)
        rows.append((residual, bitstream.mean(record.bits), ideal))
    return rows


# ----------------------------------------------------------------------------
# Sign-off bench
# ----------------------------------------------------------------------------

def bench(parameter_file, folder):
    """Figures of the model bench at one corner. The curves for the datasheet
    go to curves.json in the same folder."""
    folder = Path(folder)
    model = Model(compile_model(folder / "model"), folder / "model", read_parameters(parameter_file))
    curves = {}

    figures = noise(model)
    curves["noise_results_af"] = figures.pop("noise_results_af")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print("note: noise_af holds OTA1 and switch noise from .noise and kT/C as an estimate")

    figures = rejection(model)
    curves["rejection_errors_af"] = figures.pop("rejection_errors_af")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    curves["rejection_curve_db"] = rejection_curve(model)

    figures = trim_yield(model)
    curves["trim_residuals_ff"] = figures.pop("trim_residuals_ff")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    misses = 0
    for code, fraction, expected, found in trim_directed(model):
        print(f"trim Ct({code}) + {fraction} step: expected {expected}, found {found}")
        misses += found != expected
    print(f"trim_directed_misses = {misses}")

    for name, value in offset_shift(model).items():
        print(f"{name} = {value:.4f}")

    sweep = integrator_sweep(model)
    curves["transfer"] = [(residual, mean) for residual, _peak1, _peak2, mean in sweep]
    curves["int1_peak_v"] = [(residual, peak) for residual, peak, _peak2, _mean in sweep]
    curves["int2_peak_v"] = [(residual, peak) for residual, _peak1, peak, _mean in sweep]
    print(f"int1_peak_v = {max(peak for _r, peak, _p, _m in sweep):.4f}")
    print(f"int2_peak_v = {max(peak for _r, _p, peak, _m in sweep):.4f}")
    print(f"window_v = {WINDOW}")

    for label, seconds in model.cpu.items():
        print(f"cpu_{label}_s = {seconds:.1f}")
    print(f"cpu_model_s = {sum(model.cpu.values()):.1f}")
    (folder / "curves.json").write_text(json.dumps(curves, indent=1) + "\n")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments):
    if len(arguments) not in (2, 3) or arguments[0] not in ("figures", "all"):
        raise SystemExit("usage: python3 -m cdc.model figures|all PARAMETER_FILE [FOLDER]")
    folder = Path(arguments[2] if len(arguments) == 3 else ROOT / "build" / "model")
    model = Model(compile_model(folder), folder, read_parameters(arguments[1]))

    for residual, measured, ideal in ideal_error(model):
        print(f"mean_{residual * 1e12:+.1f}p = {measured:.4f}  ideal {ideal:.4f}")
    for name, value in noise(model).items():
        print(f"{name} = {value:.3f}")
    figures = rejection(model)
    print(f"rejection_db = {figures['rejection_db']:.2f}")
    print(f"rejection_plain_db = {figures['rejection_plain_db']:.2f}")
    print(f"rejection_worst_af = {figures['rejection_worst_af']:.4f}")
    for name, value in offset_shift(model).items():
        print(f"{name} = {value:.4f}")
    for residual, peak1, peak2, mean in integrator_sweep(model):
        print(f"sweep {residual * 1e12:+.1f}p mean {mean:.4f} int1 {peak1:.4f} V int2 {peak2:.4f} V")
    if arguments[0] == "all":
        for code, fraction, expected, found in trim_directed(model):
            print(f"trim Ct({code}) + {fraction} step: expected {expected}, found {found}")
        for name, value in trim_yield(model).items():
            print(f"{name} = {value:.2f}")
    for label, seconds in model.cpu.items():
        print(f"cpu_{label}_s = {seconds:.1f}")


if __name__ == "__main__":
    main(sys.argv[1:])
