# ============================================================================
# cdc_tt.py  whole converter with trim and interferer, power and mean
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from cdc import bitstream, converter, power, records
from runs import MISMATCH, PAD, ROOT, capacitances, code_levels, core_netlist, environment, fill, run_parallel

ELECTRODE = 16e-12
SAMPLES = 300
SETTLE = 50
JUDGED = 200


def main():
    folder, header, netlist, vdd = environment()
    core = core_netlist(folder)

    cu, ch, cp1, cp2 = capacitances(folder, header, netlist, vdd)
    cp = (cp1 + cp2) / 2
    cx_input = converter.input_capacitance(ELECTRODE, MISMATCH * ELECTRODE, cp)
    code = converter.nearest_code(cx_input, 0.0, cu, ch)

    run = folder / "run_cdc"
    run.mkdir(exist_ok=True)
    (run / "run.sp").write_text(fill(ROOT / "benches" / "cdc_tt_run.sp", {
        "HEADER": header, "NETLIST": netlist, "CORE": core,
        "LOGIC": ROOT / "build" / "logic" / "cdc_logic_mixed.spice",
        "SENSOR": ROOT / "benches" / "sensor.sp", "PAD": PAD, "CODE": code_levels(code)}))
    run_parallel([("cdc_tt", run)])

    record = records.read(run / "record.txt", ["clk", "frame", "bs", "current"])
    bits = bitstream.read_bits(record["time"], record["clk"], record["frame"], record["bs"], vdd, SAMPLES)
    edges = bitstream.sample_edges(record["time"], record["clk"], record["frame"], vdd, SAMPLES)
    watts = power.average_power(record["time"], record["current"], vdd, edges[SETTLE], edges[-1])
    measured = bitstream.mean(bits[-JUDGED:])
    ideal = converter.ideal_mean(cx_input, code, cu, ch)

    print(f"cu_ff = {cu * 1e15:.4f}")
    print(f"cp_ff = {cp * 1e15:.2f}")
    print(f"code = {code}")
    print(f"ideal_mean = {ideal:.6f}")
    print(f"mean_last200 = {measured:.6f}")
    print(f"power_uw = {watts * 1e6:.3f}")
    print(f"mean_error = {abs(measured - ideal):.6f}")


if __name__ == "__main__":
    main()
