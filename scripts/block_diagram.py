# ============================================================================
# block_diagram.py  draws doc/block_diagram.png
# ============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import FancyArrowPatch, Rectangle

OUTPUT = Path(__file__).resolve().parent.parent / "doc" / "block_diagram.png"

# name, x, y, width, height, label
BLOCKS = [
    ("sensor", 0.2, 2.2, 1.5, 1.6, "E1, E2\nelectrodes\n(off chip)"),
    ("frontend", 2.3, 2.0, 1.9, 2.0, "frontend\nexcitation, island,\ntrim DAC C0 + n Cu,\nfeedback DAC 2 x 2 pF"),
    ("int1", 4.8, 2.0, 1.9, 2.0, "int1\nchopped charge\nintegrator, OTA1\nCint_a / Cint_b"),
    ("int2", 7.3, 2.9, 1.6, 1.1, "int2\nk2 = 0.3"),
    ("quantizer", 9.5, 2.0, 1.7, 2.0, "quantizer\nfeedforward sum,\npreamps,\nStrongARM, SR"),
    ("logic", 4.8, 0.0, 4.1, 1.2, "cdc_logic (sky130_fd_sc_hd)\nphases and gap sequence, chopper, reset,\nplate levels, trim code, BS and FRAME"),
    ("bias", 0.2, 0.0, 3.0, 1.2, "bias\nbeta multiplier, start-up, ladder\nVDD/3, /9, 2/3, buffered VDD/3 tap"),
]

ARROWS = [
    ("sensor", "frontend", "E1, E2"),
    ("frontend", "int1", "sa, sb"),
    ("int1", "int2", "y1"),
    ("int1", "quantizer", ""),
    ("int2", "quantizer", "y2"),
]


def centre(block):
    _, x, y, width, height, _ = block
    return x + width / 2, y + height / 2


def main():
    blocks = {block[0]: block for block in BLOCKS}
    figure, axes = plt.subplots(figsize=(9.6, 4.2), dpi=100)
    for name, x, y, width, height, label in BLOCKS:
        colour = "#e8eef7" if name not in ("sensor", "logic") else ("#f3f3f3" if name == "sensor" else "#eef6e8")
        axes.add_patch(Rectangle((x, y), width, height, facecolor=colour, edgecolor="black", linewidth=1.2))
        axes.text(x + width / 2, y + height / 2, label, ha="center", va="center", fontsize=8.5)

    # signal path
    for start, end, label in ARROWS:
        (x0, y0), (x1, y1) = centre(blocks[start]), centre(blocks[end])
        x0 = blocks[start][1] + blocks[start][3]
        x1 = blocks[end][1]
        if start == "int1" and end == "quantizer":
            y0 = y1 = 2.4
        elif start == "int2" or end == "int2":
            y0 = y1 = 3.45
        axes.add_patch(FancyArrowPatch((x0, y0), (x1, y1), arrowstyle="-|>", mutation_scale=12, linewidth=1.2))
        if label:
            axes.text((x0 + x1) / 2, y0 + 0.12, label, ha="center", fontsize=8)

    # bit back to the logic, phases and DAC levels out of it
    axes.add_patch(FancyArrowPatch((10.35, 2.0), (8.3, 0.9), arrowstyle="-|>", mutation_scale=12,
                                   linewidth=1.0, connectionstyle="arc3,rad=-0.2"))
    axes.text(9.9, 1.2, "b", fontsize=8)
    axes.add_patch(FancyArrowPatch((5.4, 1.2), (3.3, 2.0), arrowstyle="-|>", mutation_scale=12, linewidth=1.0,
                                   linestyle="--"))
    axes.text(3.6, 1.55, "ph1, ph2, plate levels", fontsize=7.5)
    axes.add_patch(FancyArrowPatch((5.75, 1.2), (5.75, 2.0), arrowstyle="-|>", mutation_scale=12, linewidth=1.0,
                                   linestyle="--"))
    axes.text(5.85, 1.5, "xa, xb, rst", fontsize=7.5)
    axes.text(9.0, 0.35, "CLK, RST_N, TRIM_IN, TRIM_LD in\nBS, FRAME, TRIM, READY out", fontsize=7.5)

    axes.set_xlim(0, 11.4)
    axes.set_ylim(-0.2, 4.3)
    axes.set_axis_off()
    figure.tight_layout()
    OUTPUT.parent.mkdir(exist_ok=True)
    figure.savefig(OUTPUT)
    return 0


if __name__ == "__main__":
    sys.exit(main())
