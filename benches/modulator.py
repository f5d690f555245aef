# ============================================================================
# modulator.py  three whole-converter runs at DC inputs, in parallel
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from concurrent.futures import ThreadPoolExecutor

from cdc import bitstream, converter, model, records
from model_params import measure
from runs import MISMATCH, PAD, ROOT, capacitances, code_levels, core_netlist, environment, fill, run_parallel

SAMPLES = 200

# the decision that the logic reports and feeds back in sample 0
FIRST_BIT = 0

# electrode, residual target. 16 pF electrodes take the positive residual,
# because at the high MIM corner code 31 cannot reach 0.9 pF above them.
RUNS = [("4p", 4e-12, -0.9e-12), ("8p", 8e-12, 0.0), ("16p", 16e-12, 0.9e-12)]

# Solver settings of the sign-off runs. The solver check of
# scripts/solver_check.py sets CDC_OPTIONS (commas for spaces), CDC_MAXSTEP
# and CDC_RUNS.
OPTIONS = "klu xtrtol=7"
MAXSTEP = "20n"


def main():
    folder, header, netlist, vdd = environment()
    core = core_netlist(folder)

    cu, ch, cp1, cp2 = capacitances(folder, header, netlist, vdd)
    cp = (cp1 + cp2) / 2
    print(f"cu_ff = {cu * 1e15:.4f}")
    print(f"ch_ff = {ch * 1e15:.4f}")
    print(f"cp_ff = {cp * 1e15:.2f}")

    options = os.environ.get("CDC_OPTIONS", OPTIONS).replace(",", " ")
    maxstep = os.environ.get("CDC_MAXSTEP", MAXSTEP)
    chosen = os.environ.get("CDC_RUNS", ",".join(name for name, _cs, _target in RUNS)).split(",")
    unknown = set(chosen) - {name for name, _cs, _target in RUNS}
    if unknown:
        raise SystemExit(f"modulator: no run named {', '.join(sorted(unknown))}")

    jobs = []
    for name, cs, target in RUNS:
        if name not in chosen:
            continue
        cx_input = converter.input_capacitance(cs, MISMATCH * cs, cp)
        code = converter.nearest_code(cx_input, target, cu, ch)
        run = folder / f"run_{name}"
        run.mkdir(exist_ok=True)
        (run / "run.sp").write_text(fill(ROOT / "benches" / "modulator_run.sp", {
            "HEADER": header, "NETLIST": netlist, "CORE": core,
            "LOGIC": ROOT / "build" / "logic" / "cdc_logic_mixed.spice",
            "SENSOR": ROOT / "benches" / "sensor.sp", "CS": name, "PAD": PAD, "CODE": code_levels(code),
            "OPTIONS": options, "MAXSTEP": maxstep}))
        jobs.append((name, cx_input, code, run))

    # The model's parameters come from block runs of this corner, made
    # beside the three whole-converter runs.
    with ThreadPoolExecutor(max_workers=1) as pool:
        parameters = pool.submit(measure, folder / "params", header, netlist, vdd)
        run_parallel([(name, run) for name, _cx, _code, run in jobs])
        values = parameters.result()
    behaviour = model.Model(model.compile_model(folder / "model"), folder / "model", values)
    codes = {name: code for name, _cx, code, _run in jobs}
    model_means = model.dc_means(behaviour, [(name, cs, codes[name]) for name, cs, _target in RUNS if name in codes],
                                 cp, SAMPLES)

    worst = 0.0
    delta = 0.0
    first_bit_errors = 0
    for name, cx_input, code, run in jobs:
        record = records.read(run / "record.txt", ["clk", "frame", "bs"])
        bits = bitstream.read_bits(record["time"], record["clk"], record["frame"], record["bs"], vdd, SAMPLES)
        measured = bitstream.mean(bits)
        ideal = converter.ideal_mean(cx_input, code, cu, ch)
        residual = cx_input - converter.trim_capacitance(code, cu, ch)
        print(f"code_{name} = {code}")
        print(f"residual_{name}_ff = {residual * 1e15:.1f}")
        print(f"mean_{name} = {measured:.4f}")
        print(f"ideal_{name} = {ideal:.4f}")
        worst = max(worst, abs(measured - ideal))
        first_bit_errors += int(bits[0] != FIRST_BIT)
        _code, model_mean, _ideal = model_means[name]
        print(f"model_mean_{name} = {model_mean:.4f}")
        delta = max(delta, abs(model_mean - measured))
    print(f"first_bit_errors = {first_bit_errors}")
    print(f"mean_error = {worst:.5f}")
    print(f"model_delta = {delta:.5f}")


if __name__ == "__main__":
    main()
