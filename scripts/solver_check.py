#!/usr/bin/env python3
# ============================================================================
# solver_check.py  modulator mean under the project's and tight settings
# ============================================================================
"""Run one modulator input under the sign-off solver settings and a tight
reference, at tt and ss_cold, and print both means.

usage: solver_check.py [--run 8p] [--corner tt ss_cold]

The reference holds reltol = 1e-4, chgtol = 1e-15 and a 10 ns maximum step.
The two means must agree within 0.005.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "solver"
LIMIT = 0.005
CELLS = '["frontend", "int1", "int2", "quantizer", "bias", "sky130_fd_sc_hd__buf_2"]'

SETTINGS = {
    "project": ("klu,xtrtol=7", "20n"),
    "tight": ("klu,xtrtol=7,reltol=1e-4,chgtol=1e-15", "10n"),
}


def write_config(path, name, run):
    options, maxstep = SETTINGS[name]
    lines = ['include = "signoff/cdc.toml"', "",
             "[[bench]]", f'name    = "solver_{name}"',
             f'command = "CDC_RUNS={run} CDC_OPTIONS={options} CDC_MAXSTEP={maxstep} python3 benches/modulator.py"',
             f"cell    = {CELLS}", "minutes = 240", ""]
    path.write_text("\n".join(lines))


def simulate(name, corner, run):
    """One setting at one corner, with a configuration of its own so that
    parallel runs do not share a run folder."""
    config = FOLDER / f"solver_{name}_{corner}.toml"
    write_config(config, name, run)
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), f"solver_{name}",
                           "--corner", corner, "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True)
    (FOLDER / f"{name}.{corner}.txt").write_text(done.stdout + done.stderr)
    return mean_of(done.stdout, run)


def mean_of(text, run):
    found = re.search(rf"mean_{run}=([-0-9.e]+)", text)
    return float(found.group(1)) if found else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="8p")
    parser.add_argument("--corner", nargs="*", default=["tt", "ss_cold"])
    args = parser.parse_args(argv)

    FOLDER.mkdir(parents=True, exist_ok=True)
    jobs = [(name, corner) for corner in args.corner for name in SETTINGS]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = dict(zip(jobs, pool.map(lambda job: simulate(*job, args.run), jobs)))

    failed = 0
    for corner in args.corner:
        means = {name: results[(name, corner)] for name in SETTINGS}
        if None in means.values():
            print(f"{corner}: a run printed no mean, see {FOLDER}")
            failed += 1
            continue
        delta = abs(means["project"] - means["tight"])
        verdict = "within" if delta <= LIMIT else "outside"
        print(f"{corner}: project {means['project']:.4f}, tight {means['tight']:.4f}, "
              f"difference {delta:.4f}, {verdict} {LIMIT}")
        failed += delta > LIMIT
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
