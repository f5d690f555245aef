# ============================================================================
# datasheet_plots.py  datasheet curves from the model bench's records
# ============================================================================
"""usage: datasheet_plots.py [RUN_FOLDER]

RUN_FOLDER is a sign-off folder (default build/signoff/cdc); the curves are
read from spec/model/CORNER/curves.json and written to doc/.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (5.0, 3.2)
DPI = 110


def load(folder):
    curves = {}
    for corner in CORNERS:
        path = folder / "spec" / "model" / corner / "curves.json"
        if not path.exists():
            sys.exit(f"{path} is missing: run the sign-off first")
        curves[corner] = json.loads(path.read_text())
    return curves


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def transfer(curves):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, data in curves.items():
        residual, mean = np.array(data["transfer"]).T
        axis.plot(residual * 1e12, mean, "o-", markersize=3, color=COLOURS[corner], label=corner)
    span = np.linspace(-1.2, 1.2, 2)
    axis.plot(span, 0.5 + span / 4, "k:", linewidth=1, label="ideal, Cfb = 2 pF")
    axis.set_xlabel("Cx' - Ct (pF)")
    axis.set_ylabel("Mean of BS, one conversion")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "datasheet_transfer.png")


def noise(curves):
    figure, axis = plt.subplots(figsize=SIZE)
    bins = np.linspace(-60, 60, 25)
    for corner, data in curves.items():
        values = np.array(data["noise_results_af"])
        axis.hist(values, bins=bins, histtype="step", color=COLOURS[corner],
                  label=f"{corner}, {np.std(values, ddof=1):.1f} aF rms")
    axis.set_xlabel("Result less input (aF), 100 conversions")
    axis.set_ylabel("Conversions")
    axis.legend(fontsize=8)
    save(figure, "datasheet_noise.png")


def rejection(curves):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, data in curves.items():
        frequency, decibels = np.array(data["rejection_curve_db"]).T
        axis.semilogx(frequency, decibels, "o-", markersize=3, color=COLOURS[corner], label=corner)
    axis.axhline(90, color="k", linestyle=":", linewidth=1, label="limit")
    axis.set_xlabel("Interferer frequency (Hz), 1 V through 500 fF")
    axis.set_ylabel("Rejection (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(figure, "datasheet_rejection.png")


def trim(curves):
    figure, axis = plt.subplots(figsize=SIZE)
    bins = np.linspace(-250, 250, 41)
    for corner, data in curves.items():
        axis.hist(data["trim_residuals_ff"], bins=bins, histtype="step", color=COLOURS[corner], label=corner)
    for limit in (-200, 200):
        axis.axvline(limit, color="k", linestyle=":", linewidth=1)
    axis.set_xlabel("Residual Cx' - Ct after the search (fF), 200 baselines")
    axis.set_ylabel("Baselines")
    axis.legend(fontsize=8)
    save(figure, "datasheet_trim.png")


def main(argv):
    folder = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "cdc"
    curves = load(folder)
    transfer(curves)
    noise(curves)
    rejection(curves)
    trim(curves)


if __name__ == "__main__":
    main(sys.argv[1:])
