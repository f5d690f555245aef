# ============================================================================
# cdc_tt_post.py  power and mean error of the cdc_tt run
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cdc import bitstream, power, records

SAMPLES = 300
SETTLE = 50
JUDGED = 200

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
record = records.read(folder / "cdc_tt.txt", ["clk", "frame", "bs", "current"])
ideal = records.logged_value(folder / "run.log", "ideal_mean")

bits = bitstream.read_bits(record["time"], record["clk"], record["frame"], record["bs"], vdd, SAMPLES)
edges = bitstream.sample_edges(record["time"], record["clk"], record["frame"], vdd, SAMPLES)
watts = power.average_power(record["time"], record["current"], vdd, edges[SETTLE], edges[-1])
measured = bitstream.mean(bits[-JUDGED:])

print(f"mean_last200 = {measured:.6f}")
print(f"power_uw = {watts * 1e6:.3f}")
print(f"mean_error = {abs(measured - ideal):.6f}")
