# ============================================================================
# int1_gain_post.py  int1 DC gain from the int1_gain record
# ============================================================================

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cdc import gain, records

READS = 10

folder = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
record = records.read(folder / "int1_gain.txt", ["ph1d", "frame", "output", "error"])

output, error = gain.hold_reads(record["time"], record["ph1d"], record["frame"],
                                record["output"], record["error"], vdd, READS)
low, high = gain.chord_gains(output, error)

print(f"output_min_v = {output.min():.4f}")
print(f"output_max_v = {output.max():.4f}")
print(f"gain_low_db = {20 * math.log10(low):.3f}")
print(f"gain_high_db = {20 * math.log10(high):.3f}")
print(f"gain_db = {20 * math.log10(min(low, high)):.3f}")
