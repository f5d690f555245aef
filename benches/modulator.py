# ============================================================================
# modulator.py  three whole-converter runs at DC inputs, in parallel
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cdc import bitstream, records

ROOT = Path(__file__).resolve().parent.parent
SAMPLES = 200

# electrode, residual target. 16 pF electrodes take the positive residual,
# because at the low MIM corner code 31 cannot reach 0.9 pF above them.
RUNS = [("4p", 4e-12, -0.9e-12), ("8p", 8e-12, 0.0), ("16p", 16e-12, 0.9e-12)]
PAD = 1e-12
MISMATCH = 1.01


def series(cs):
    return cs * MISMATCH * cs / (cs + MISMATCH * cs)


def unit_capacitors(folder, header):
    """Cu and Cu/2 at this corner, from a ramp across the kit's MIM model."""
    deck = folder / "units.sp"
    deck.write_text(f"""unit capacitors
.include "{header}"
Vcu ru 0 pwl(0 0 1u 1)
XCU ru 0 sky130_fd_pr__cap_mim_m3_1 w=10.69 l=10.69
Vch rh 0 pwl(0 0 1u 1)
XCH rh 0 sky130_fd_pr__cap_mim_m3_1 w=10.69 l=5.27
.tran 1n 1u
.meas tran icu avg i(vcu) from=0.1u to=0.9u
.meas tran ich avg i(vch) from=0.1u to=0.9u
.end
""")
    log = folder / "units.log"
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"modulator: the unit-capacitor run failed, see {log}")
    return -records.logged_value(log, "icu") * 1e-6, -records.logged_value(log, "ich") * 1e-6


def ideal_mean(cx_pad, code, cu, ch):
    trim = (9 + code) * cu + 2 * ch
    feedback = 8 * cu + ch
    return 0.5 + (cx_pad - trim) / (2 * feedback)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    core = folder / "core.spice"
    text = (ROOT / "circuits" / "cdc_core.spice").read_text()
    core.write_text(re.sub(r"(?im)^\.include.*$", "", text))
    template = (ROOT / "benches" / "modulator_run.sp").read_text()

    cu, ch = unit_capacitors(folder, header)
    print(f"cu_ff = {cu * 1e15:.4f}")
    print(f"ch_ff = {ch * 1e15:.4f}")

    # trim codes at this corner, nearest to each target residual
    jobs = []
    for name, cs, target in RUNS:
        cx_pad = series(cs) + PAD / 2
        code = min(31, max(0, round((cx_pad - target - 9 * cu - 2 * ch) / cu)))
        bits = " ".join("hi" if code >> index & 1 else "0" for index in range(5))
        run = folder / f"run_{name}"
        run.mkdir(exist_ok=True)
        deck = template
        for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@CORE@", str(core)),
                           ("@LOGIC@", str(ROOT / "build" / "logic" / "cdc_logic_mixed.spice")),
                           ("@SENSOR@", str(ROOT / "benches" / "sensor.sp")), ("@CS@", name), ("@CODE@", bits)):
            deck = deck.replace(key, value)
        (run / "run.sp").write_text(deck)
        jobs.append((name, cx_pad, code, run))

    processes = [(job, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=job[3],
                                        stdout=open(job[3] / "run.log", "w"), stderr=subprocess.STDOUT))
                 for job in jobs]
    failed = []
    for (name, _cx, _code, run), process in processes:
        if process.wait() != 0:
            failed.append(name)
    if failed:
        raise SystemExit(f"modulator: ngspice failed for {', '.join(failed)}; see {folder}")

    worst = 0.0
    for name, cx_pad, code, run in jobs:
        log = (run / "run.log").read_text(errors="replace")
        if re.search(r"(?m)^(Error|.*fatal)", log):
            raise SystemExit(f"modulator: ngspice reported an error for {name}; see {run}/run.log")
        record = records.read(run / "record.txt", ["clk", "frame", "bs"])
        bits = bitstream.read_bits(record["time"], record["clk"], record["frame"], record["bs"], vdd, SAMPLES)
        measured = bitstream.mean(bits)
        ideal = ideal_mean(cx_pad, code, cu, ch)
        residual = cx_pad - (9 + code) * cu - 2 * ch
        print(f"code_{name} = {code}")
        print(f"residual_{name}_ff = {residual * 1e15:.1f}")
        print(f"mean_{name} = {measured:.4f}")
        print(f"ideal_{name} = {ideal:.4f}")
        worst = max(worst, abs(measured - ideal))
    print(f"mean_error = {worst:.5f}")


if __name__ == "__main__":
    main()
