# ============================================================================
# model.py  model parameters from block runs, then the model
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from cdc import model
from model_params import NAMES, measure, write_parameters
from runs import environment

PARAMETER_FILE = "model_params.txt"

# ngspice has no periodic noise analysis, so both noise figures are estimates
ESTIMATES = {"noise_q": "an estimate from .noise of OTA1 and the phase-2 switches, 10 kHz up",
             "ktc_q": "an estimate of kT/C in phase 1, 16 pF electrode and full DAC per side"}


def main():
    folder, header, netlist, vdd = environment()

    # block runs
    cpu, details = {}, {}
    values = measure(folder, header, netlist, vdd, cpu, details)
    for name in NAMES:
        print(f"{name} = {values[name]:.6e}")
    for name, value in details.items():
        print(f"{name}_ff = {value * 1e15:.3f}")
    for name, note in ESTIMATES.items():
        print(f"note: {name} is {note}")
    for deck, seconds in cpu.items():
        print(f"cpu_{deck}_s = {seconds:.1f}")
    print(f"cpu_params_s = {sum(cpu.values()):.1f}")
    write_parameters(folder / PARAMETER_FILE, values)

    # ------------------------------------------------------------------------
    # Hand-over to the model
    # ------------------------------------------------------------------------

    model.bench(folder / PARAMETER_FILE, folder)


if __name__ == "__main__":
    main()
