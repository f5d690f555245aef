# ============================================================================
# test_merge_fingers.py  parallel fingers of an extraction as one device
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

EXTRACTED = f"""* int1, extracted by Magic
.subckt int1 VDD VSS a b g
X0 a g VSS VSS {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=1
X1 VSS g a VSS {NFET} ad=3 pd=8 as=1 pd2=0 w=5 l=1
X2 a g VSS VSS {NFET} ad=1 pd=4 as=2 ps=6 w=5 l=0.5
X3 b g VDD VDD {PFET} ad=1 pd=4 as=1 ps=4 w=2 l=1
X4 ga sa sky130_fd_pr__cap_mim_m3_1 l=31.5 w=31.5
Cw0 a b 1e-15
.ends int1
"""


def netlist(text=EXTRACTED):
    return text.replace(" pd2=0", " ps=8")


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def value(line, key):
    return float(next(word.split("=")[1] for word in line.split() if word.startswith(key + "=")))


def test_parallel_fingers_become_one_device_with_their_junctions():
    text, before, after = merge_fingers.merge(netlist())
    merged = devices(text)
    assert (before, after) == (4, 3)
    assert set(merged) == {"X0", "X2", "X3", "X4"}
    # X1 is X0 turned round: node a takes X0's drain and X1's source
    assert value(merged["X0"], "w") == 10 and value(merged["X0"], "nf") == 2
    assert value(merged["X0"], "ad") == 2 and value(merged["X0"], "pd") == 4 + 8
    assert value(merged["X0"], "as") == 5 and value(merged["X0"], "ps") == 6 + 8


def test_other_lengths_bulks_and_lines_stay_apart():
    text, _before, _after = merge_fingers.merge(netlist())
    merged = devices(text)
    assert value(merged["X2"], "l") == 0.5 and value(merged["X2"], "nf") == 1
    assert "Cw0 a b 1e-15" in text and merged["X4"].endswith("l=31.5 w=31.5")
    assert text.splitlines()[1].startswith(".subckt int1")


@pytest.mark.parametrize("change", [
    lambda text: text.replace("w=2 l=1", "w=2 l=1 m=2"),        # a multiplier would be lost
    lambda text: text.replace("w=2 l=1", "w=2 l=1 sa=0.3"),     # an unknown parameter
    lambda text: text.replace(" ad=1 pd=4 as=1 ps=4", ""),       # no junctions
    lambda text: text.replace("w=2", "w=two"),                   # garbled
    lambda text: text.replace("X3 b g", "X3 b g\n+"),            # continuation line
])
def test_merge_refuses_what_it_would_lose(change):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(change(netlist()))
