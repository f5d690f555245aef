#!/usr/bin/env python3
# ============================================================================
# crossed_corners.py  shortest block benches at crossed corners
# ============================================================================
"""Run each block's shortest bench once at the crossed corners.

usage: crossed_corners.py [--jobs N] [--cores N] [--bench NAME ...] [--corner NAME ...]

The sign-off corners stay as they are. This writes build/crossed/crossed.toml,
which includes signoff/cdc.toml and adds the corners below, runs
`signoff sim` for every bench and corner, and prints each run's rows and
figures. A run that fails or prints no row is reported as such.
"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "crossed"

# ----------------------------------------------------------------------------
# Corners and benches
# ----------------------------------------------------------------------------

CORNERS = [
    dict(name="ss_lowrc", process="ss", vdd=1.62, temp=-40, res="low", cap="low"),
    dict(name="ff_lowvdd", process="ff", vdd=1.62, temp=105, res="low", cap="low"),
    dict(name="sf_cold", process="sf", vdd=1.62, temp=-40, res="high", cap="high"),
    dict(name="fs_cold", process="fs", vdd=1.62, temp=-40, res="high", cap="high"),
]

BENCHES = {
    "bias": "bias_startup",
    "tap buffer": "tap_step",
    "frontend": "fe_charge",
    "ota1": "ota1_open",
    "int1": "int1_reset",
    "int2": "int2_step",
    "quantizer": "quantizer",
    "logic": "phases",
}

MINUTES = 60


def write_config(path):
    lines = ['include = "signoff/cdc.toml"', ""]
    for corner in CORNERS:
        lines.append("[[corner]]")
        for key, value in corner.items():
            lines.append(f"{key:<7} = {value!r}".replace("'", '"'))
        lines.append("")
    path.write_text("\n".join(lines))


def run(bench, corners, cores):
    """One bench at every crossed corner, in a folder of its own."""
    log = FOLDER / f"{bench}.txt"
    command = ["signoff", "sim", str(FOLDER.relative_to(ROOT) / "crossed.toml"), bench,
               "--corner", ",".join(corners), "--samples", "0", "-j", str(cores),
               "--out", str(FOLDER.relative_to(ROOT) / "runs" / bench)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=MINUTES * 60)
        text = done.stdout + done.stderr
        status = done.returncode
    except subprocess.TimeoutExpired:
        text, status = f"timed out after {MINUTES} minutes\n", -1
    log.write_text(text)
    results = []
    for corner in corners:
        rows = [line for line in text.splitlines() if line.startswith("row ") and line.endswith(f"at {corner}")]
        figures = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}:")]
        if not figures:
            results.append((bench, corner, [f"FAILED (exit {status}), see {log.relative_to(ROOT)}"]))
        else:
            results.append((bench, corner, rows + figures))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=2, help="benches at once")
    parser.add_argument("--cores", type=int, default=2, help="cores for each bench")
    parser.add_argument("--bench", nargs="*", default=list(BENCHES.values()))
    parser.add_argument("--corner", nargs="*", default=[corner["name"] for corner in CORNERS])
    args = parser.parse_args(argv)

    FOLDER.mkdir(parents=True, exist_ok=True)
    write_config(FOLDER / "crossed.toml")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = [item for group in pool.map(lambda bench: run(bench, args.corner, args.cores), args.bench)
                   for item in group]

    failed = 0
    for bench, corner, lines in results:
        print(f"== {bench} at {corner}")
        for line in lines:
            print("   " + line)
        failed += any(line.startswith("FAILED") for line in lines)
    print(f"{len(results)} runs, {failed} failed to run")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
