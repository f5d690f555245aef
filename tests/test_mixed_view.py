# ============================================================================
# test_mixed_view.py  mixed-signal view of cdc_logic for long runs
# ============================================================================

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))

import mixed_netlist  # noqa: E402
import spice_netlist  # noqa: E402

KIT_TEXT = """* the driver cell in the kit's own pin order
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
.ends
"""

# A stand-in for the driver, so that the run needs no transistor models
DRIVER_STAND_IN = """.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
R1 A X 10
.ends
"""


@pytest.fixture
def kit_pins(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT_TEXT)
    return spice_netlist.read_kit_pins(path)


def bracketed_lists(text, name):
    """The node lists of one A device, joined across continuation lines."""
    joined = re.sub(r"\n\+", " ", text)
    line = next(line for line in joined.splitlines() if line.startswith(name + " "))
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


# ----------------------------------------------------------------------------
# Wrapper and netlist
# ----------------------------------------------------------------------------

def test_wrapper_ports_stay_within_32_bits():
    text = mixed_netlist.build_wrapper()
    widths = [int(high) + 1 for high in re.findall(r"logic \[(\d+):0\]", text)]
    assert widths == [10, 13, 13]
    assert all(width <= 32 for width in widths)


def test_wrapper_order_matches_node_lists(kit_pins):
    wrapper = mixed_netlist.build_wrapper()
    bits = {port: (vector, int(index)) for port, vector, index in
            re.findall(r"\.(\w+)\((in|out_a|out_b)\[(\d+)\]\)", wrapper)}
    assert sorted(bits) == sorted(spice_netlist.PORTS)

    # the first node of each list meets the MSB of the first port
    expected_inputs = sorted(spice_netlist.INPUTS, key=lambda port: -bits[port][1])
    expected_outputs = sorted(spice_netlist.OUTPUTS,
                              key=lambda port: (bits[port][0], -bits[port][1]))

    spice = mixed_netlist.build_spice(Path("/build/logic/cdc_logic.vvp"), kit_pins)
    inputs, outputs = bracketed_lists(spice, "Acore")
    assert inputs == [f"d_{port}" for port in expected_inputs]
    assert outputs == [f"d_{port}" for port in expected_outputs]
    assert bracketed_lists(spice, "Ain")[0] == spice_netlist.INPUTS


def test_every_output_has_a_driver(kit_pins):
    spice = mixed_netlist.build_spice(Path("/build/logic/cdc_logic.vvp"), kit_pins)
    for port in spice_netlist.OUTPUTS:
        assert f"Xdrv_{port} a_{port} VSS VSS VDD VDD {port} sky130_fd_sc_hd__buf_2" in spice
    assert spice.count("Xdrv_") == len(spice_netlist.OUTPUTS)


def test_writer_rejects_kit_without_driver(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(spice_netlist.NetlistError):
        mixed_netlist.build_spice(Path("/build/logic/cdc_logic.vvp"), spice_netlist.read_kit_pins(path))


def test_writer_rejects_path_with_space(kit_pins):
    with pytest.raises(spice_netlist.NetlistError):
        mixed_netlist.build_spice(Path("/my build/cdc_logic.vvp"), kit_pins)


# ----------------------------------------------------------------------------
# A short run in ngspice
# ----------------------------------------------------------------------------

def run_view(tmp_path, kit_pins, stop, control):
    """The mixed view alone, with stand-in drivers, in one ngspice run."""
    wrapper = tmp_path / "cosim.sv"
    wrapper.write_text(mixed_netlist.build_wrapper())
    vvp = tmp_path / "logic.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", mixed_netlist.WRAPPER, "-o", str(vvp), str(wrapper),
                    str(ROOT / "rtl" / "cell_models.sv"), str(ROOT / "rtl" / "cdc_logic.sv")],
                   check=True, capture_output=True, text=True)

    view = mixed_netlist.build_spice(vvp, kit_pins)
    ports = " ".join(spice_netlist.PORTS)
    deck = tmp_path / "run.sp"
    deck.write_text(f"""mixed view alone
.param vdd=1.8
{DRIVER_STAND_IN}
{view}
Vsup   vdd 0 1.8
Vclk   clk 0 pulse(0 1.8 0 1n 1n 124n 250n)
Vrst   rst_n 0 pwl(0 0 1.05u 0 1.051u 1.8)
Vlow   cal 0 0
Vb     b 0 0
XDUT   vdd 0 {ports.replace("trim_ld trim_in0 trim_in1 trim_in2 trim_in3 trim_in4", "cal cal cal cal cal cal")} cdc_logic
Rload  ready 0 100k
Rph1d  ph1d 0 100k
.tran 1n {stop} 0 20n
.control
run
{control}
quit
.endc
.end
""")
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)


def test_view_runs_and_releases_ready(tmp_path, kit_pins):
    """READY rises half a tick after the second CLK edge that sees RST_N high,
    plus the view's 10 ns output delay."""
    done = run_view(tmp_path, kit_pins, "3u", "meas tran ready_at when v(ready)=0.9 rise=1")
    found = re.search(r"^ready_at\s*=\s*(\S+)", done.stdout, re.M)
    assert found, done.stdout[-2000:] + done.stderr[-2000:]
    # CLK rises at 1.25 and 1.5 us, and run_late follows on the 1.625 us fall
    assert float(found.group(1)) == pytest.approx(1.6355e-6, abs=3e-9)


def test_view_keeps_every_phase_pulse(tmp_path, kit_pins):
    """One ph1d pulse a sample over 100 us; d_cosim's default 1 ns output delay lost some."""
    done = run_view(tmp_path, kit_pins, "100u", "wrdata ph1d.txt v(ph1d)")
    record = tmp_path / "ph1d.txt"
    assert record.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    data = np.loadtxt(record)
    time, level = data[:, 0], data[:, 1] > 0.9
    falls = time[1:][level[:-1] & ~level[1:]]
    falls = falls[falls > 2e-6]
    assert len(falls) == 98
    assert np.diff(falls) == pytest.approx(1e-6, abs=2e-9)

