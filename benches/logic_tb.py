#!/usr/bin/env python3
# ============================================================================
# logic_tb.py  cdc_logic testbench around the model in Icarus
# ============================================================================
"""Compile and run benches/logic_tb.sv, and pass on the figures it prints.

usage: logic_tb.py [FOLDER]

The folder defaults to $SIGNOFF_DIR, or build/logic_tb outside signoff.
The exit status is non-zero when the testbench cannot be compiled or run,
or stops before its last line.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cdc import model

# the model's sources with this testbench in place of the model's own
SOURCES = [source for source in model.SOURCES if source.name != "model_tb.sv"] + [ROOT / "benches" / "logic_tb.sv"]

PARAMETERS = ROOT / "tests" / "cases" / "model_typical.txt"

# The testbench sets the electrodes itself, case by case; the model only
# needs a complete set at time zero. Noise is off for the directed searches.
STIMULUS = ["+cs1=16e-12", "+cs2=16.16e-12", "+cip=0", "+vi=0", "+fi=1500", "+phase=0",
            "+noise=0", "+seed=1"]

FIGURES = ("failures", "unknown_outputs")
END_LINE = "logic_tb end"


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_tb"))
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "logic_tb.vvp"

    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(binary)] + [str(source) for source in SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        print("logic_tb: the testbench does not compile", file=sys.stderr)
        return 1

    try:
        run = subprocess.run(["vvp", "-n", str(binary), f"+params={PARAMETERS}"] + STIMULUS,
                             cwd=folder, capture_output=True, text=True, timeout=1200)
    except subprocess.TimeoutExpired:
        print("logic_tb: the simulation ran out of time", file=sys.stderr)
        return 1
    (folder / "logic_tb.log").write_text(run.stdout + run.stderr)
    print(run.stdout, end="")

    lines = [line.strip() for line in run.stdout.splitlines()]
    printed = {line.split("=")[0].strip() for line in lines if "=" in line}
    if run.returncode != 0 or END_LINE not in lines or not all(name in printed for name in FIGURES):
        print(run.stderr, file=sys.stderr)
        print("logic_tb: the simulation stopped before its end", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
