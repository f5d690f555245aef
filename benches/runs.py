# ============================================================================
# runs.py  whole-converter runs for the command benches
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cdc import converter, records

ROOT = Path(__file__).resolve().parent.parent
PAD = 1e-12
MISMATCH = 1.01
UNIT = (10.69, 10.69)
HALF = (10.69, 5.27)
RAMP_START = 40e-9
RAMP = 20e-9
SETTLE = 20e-9
HOLD = 20e-9


class RunError(SystemExit):
    pass


def environment():
    """The folder, header, netlist and supply that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise RunError(f"runs: {missing} is not set; run this through signoff") from None


def subckt_ports(netlist, name):
    """Port list of one subcircuit in a netlist file."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text)
    if not found:
        raise RunError(f"runs: no subcircuit {name} in {netlist}")
    return [word for word in found.group(1).split() if "=" not in word]


def ngspice(deck, folder, name):
    """Run one deck in batch mode; any error voids the run."""
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(Path(deck).resolve())], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    check_log(log, status)
    return log


def check_log(log, status):
    text = Path(log).read_text(errors="replace")
    if status != 0:
        raise RunError(f"runs: ngspice exited with {status}, see {log}")
    if re.search(r"(?im)^(error|.*fatal|.*simulation interrupted|.*timestep too small)", text):
        raise RunError(f"runs: ngspice reported an error, see {log}")


# ----------------------------------------------------------------------------
# Unit cells and electrode nodes at this corner
# ----------------------------------------------------------------------------

def frontend_terminals(ports):
    """Front-end ports for the capacitance run: every switch open, the
    electrodes on their ramps and the summing nodes and tap at VDD/3."""
    terminals = []
    for port in ports:
        lower = port.lower()
        if lower == "vdd" or lower.endswith("u_n"):
            terminals.append("vdd")
        elif lower == "vss":
            terminals.append("0")
        elif lower in ("e1", "e2"):
            terminals.append(lower)
        elif lower in ("sa", "sb", "vr3"):
            terminals.append("third")
        else:
            terminals.append("0")
    return terminals


def capacitances(folder, header, netlist, vdd):
    """Cu, Ch and the grounded capacitance Cp of each electrode node.

    Cp is the charge that a ramp from 0 to VDD puts on the node with the
    front end's switches open and the bench's pad, over VDD. The electrode
    swings over that whole range in a sample, half on each side of the
    summing-node level, so this is the Cp of Cx' = Cx + Cp/2. The off
    excitation switches leak about 1.3 uA at ff_hot, so the ramp is fast and
    the leakage, read at both levels, is taken out of the charge. The
    maximum step is 50 ps because ngspice's .meas avg over a current that
    steps at the ramp's corners read 0.65 % high at 0.5 ns (0.04 % at 50 ps).
    """
    terminals = " ".join(frontend_terminals(subckt_ports(netlist, "frontend")))
    start, stop, end = RAMP_START, RAMP_START + RAMP, RAMP_START + RAMP + SETTLE
    deck = folder / "capacitances.sp"
    deck.write_text(f"""capacitances of the unit cells and electrode nodes
.include "{header}"
.include "{netlist}"
Vdd    vdd   0 {vdd}
Vthird third 0 {vdd / 3}
Vcu    ru    0 pwl(0 0 {start} 0 {stop} 1)
XCU    ru    0 sky130_fd_pr__cap_mim_m3_1 w={UNIT[0]} l={UNIT[1]}
Vch    rh    0 pwl(0 0 {start} 0 {stop} 1)
XCH    rh    0 sky130_fd_pr__cap_mim_m3_1 w={HALF[0]} l={HALF[1]}
Ve1    e1    0 pwl(0 0 {start} 0 {stop} {vdd})
Ve2    e2    0 pwl(0 0 {start} 0 {stop} {vdd})
Cpad1  e1    0 {PAD}
Cpad2  e2    0 {PAD}
XFE    {terminals} frontend
.tran 0.1n {end + HOLD} 0 0.05n
.meas tran icu avg i(vcu) from={start} to={end}
.meas tran ich avg i(vch) from={start} to={end}
.meas tran ie1 avg i(ve1) from={start} to={end}
.meas tran ie2 avg i(ve2) from={start} to={end}
.meas tran le1_low avg i(ve1) from={start - HOLD} to={start}
.meas tran le2_low avg i(ve2) from={start - HOLD} to={start}
.meas tran le1_high avg i(ve1) from={end} to={end + HOLD}
.meas tran le2_high avg i(ve2) from={end} to={end + HOLD}
.control
set num_threads=1
run
quit
.endc
.end
""")
    log = ngspice(deck, folder, "capacitances")
    value = {name: records.logged_value(log, name)
             for name in ("icu", "ich", "ie1", "ie2", "le1_low", "le2_low", "le1_high", "le2_high")}
    window = end - start
    cu = converter.ramp_capacitance(value["icu"], window, 1.0)
    ch = converter.ramp_capacitance(value["ich"], window, 1.0)
    cp1 = converter.ramp_capacitance(value["ie1"] - (value["le1_low"] + value["le1_high"]) / 2, window, vdd)
    cp2 = converter.ramp_capacitance(value["ie2"] - (value["le2_low"] + value["le2_high"]) / 2, window, vdd)
    return cu, ch, cp1, cp2


# ----------------------------------------------------------------------------
# Whole-converter decks
# ----------------------------------------------------------------------------

def core_netlist(folder):
    """cdc_core without its .include lines, because the leaf blocks come
    from the sign-off netlist."""
    core = folder / "core.spice"
    text = (ROOT / "circuits" / "cdc_core.spice").read_text()
    core.write_text(re.sub(r"(?im)^\.include.*$", "", text))
    return core


def code_levels(code):
    """TRIM_IN0 to TRIM_IN4 as bench nodes, LSB first."""
    return " ".join("hi" if code >> index & 1 else "0" for index in range(5))


def fill(template, values):
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise RunError(f"runs: {template} still holds {', '.join(sorted(set(left)))}")
    return text


def run_parallel(jobs):
    """Start one ngspice a job, each in its own folder, and wait for all."""
    started = []
    for name, folder in jobs:
        output = open(folder / "run.log", "w")
        started.append((name, folder, output,
                        subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                         stderr=subprocess.STDOUT)))
    failed = []
    for name, folder, output, process in started:
        status = process.wait()
        output.close()
        try:
            check_log(folder / "run.log", status)
        except RunError as error:
            failed.append(f"{name}: {error}")
    if failed:
        raise RunError("; ".join(failed))
