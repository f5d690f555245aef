# ============================================================================
# int1_gain_post.py  int1 DC gain from the int1_gain record
# ============================================================================

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cdc import gain, records

# the state before the walk and after each of its 16 steps
READS = 17
LEAD = 20e-9

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
record = records.read(folder / "int1_gain.txt", ["ph1", "output", "summing", "gate"])

output, summing, gate = gain.reads_before_falls(record["time"], record["ph1"],
                                                 [record["output"], record["summing"], record["gate"]],
                                                 vdd, READS, LEAD)
low, high = gain.chord_gains(output, summing)
gate_low, gate_high = gain.chord_gains(output, gate)

print(f"output_min_v = {output.min():.4f}")
print(f"output_max_v = {output.max():.4f}")
print(f"gain_low_db = {20 * math.log10(low):.3f}")
print(f"gain_high_db = {20 * math.log10(high):.3f}")
print(f"gain_gate_db = {20 * math.log10(min(gate_low, gate_high)):.3f}")
print(f"gain_db = {20 * math.log10(min(low, high)):.3f}")
