#!/usr/bin/env python3
# ============================================================================
# logic_flow.py  cdc_logic through the stock OpenROAD flow
# ============================================================================

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIBERTY / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

CONFIG = """\
export DESIGN_NAME        = cdc_logic
export DESIGN_NICKNAME    = cdc_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = {rtl}
export SDC_FILE           = {sdc}
export SYNTH_HDL_FRONTEND = slang
export CORE_UTILIZATION   = 30
export CORNERS            = slow fast
export SLOW_LIB_FILES     = {slow}
export FAST_LIB_FILES     = {fast}
export HOLD_SLACK_MARGIN  = 0.1
export OR_SEED            = 1
export NUM_CORES          = 1
export WORK_HOME          = {work}
"""

# One corner loaded at a time, as sign-off times it. The SDC carries the
# 5 % derate.
STA = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
"""


class FlowError(RuntimeError):
    pass


def run(command, log, cwd):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                env=dict(os.environ, TMPDIR="/tmp")).returncode
    if status:
        raise FlowError(f"{command[0]} exited {status}, see {log}")


def number(text, key, source):
    found = re.findall(rf"^{re.escape(key)}\s+(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{source}: expected one '{key}' line, found {len(found)}")
    return float(found[0])


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def flow(folder):
    work = folder / "work"
    config = folder / "config.mk"
    config.write_text(CONFIG.format(rtl=ROOT / "rtl" / "cdc_logic.sv", sdc=ROOT / "flow" / "cdc_logic.sdc",
                                    slow=CORNERS["slow"], fast=CORNERS["fast"], work=work))
    run(["make", "-f", f"{os.environ.get('FLOW_HOME', '/opt/orfs/flow')}/Makefile",
         f"DESIGN_CONFIG={config}"], folder / "flow.log", folder)
    return work / "results/sky130hd/cdc_logic/base", work / "logs/sky130hd/cdc_logic/base", \
        work / "reports/sky130hd/cdc_logic/base"


def violations(logs, reports):
    route = json.loads((logs / "5_2_route.json").read_text())
    counts = {}
    for key, name in [("detailedroute__route__drc_errors", "route_drc"),
                      ("detailedroute__antenna__violating__nets", "antenna_nets")]:
        if key not in route:
            raise FlowError(f"5_2_route.json has no {key}")
        counts[name] = int(route[key])
    finish = (reports / "6_finish.rpt").read_text()
    for key in ["max slew violation count", "max fanout violation count", "max cap violation count"]:
        counts[key.replace(" violation count", "").replace(" ", "_")] = int(number(finish, key, "6_finish.rpt"))
    return counts


def slack(folder, results, corner):
    script = folder / f"sta_{corner}.tcl"
    script.write_text(STA.format(liberty=CORNERS[corner], odb=results / "6_final.odb",
                                 sdc=results / "6_final.sdc", spef=results / "6_final.spef"))
    log = folder / f"sta_{corner}.log"
    run(["openroad", "-no_init", "-exit", str(script)], log, folder)
    text = log.read_text()
    return number(text, "setup_slack", log.name), number(text, "hold_slack", log.name)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "build/flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        results, logs, reports = flow(folder)
        counts = violations(logs, reports)
        for name, value in counts.items():
            print(f"{name} = {value}")
        print(f"violations = {sum(counts.values())}")
        for corner in CORNERS:
            setup, hold = slack(folder, results, corner)
            print(f"setup_{corner}_ns = {setup:.4f}")
            print(f"hold_{corner}_ns = {hold:.4f}")
            print(f"slack_{corner}_ns = {min(setup, hold):.4f}")
    except (FlowError, OSError, ValueError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
