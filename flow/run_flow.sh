#!/bin/sh
# Runs the stock OpenROAD flow on phase_ctrl and prints its timing and violations as figures.
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
units=$(sh "$root/tb/vps_units.sh" "${SIGNOFF_NETLIST:-$root/cells/vps.spice}")
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/phase_ctrl/config.mk" WORK_HOME="$work" PROJECT_ROOT="$root" \
  NUM_CORES=1 > "$work.log" 2>&1 || { tail -n 30 "$work.log"; echo "run_flow: the flow failed, see $work.log" >&2; exit 1; }
python3 - "$work" $units <<'PYTHON'
import json
import re
import sys
from pathlib import Path

work = Path(sys.argv[1])
logs = work / "logs/sky130hd/phase_ctrl/base"

# The routed logic must drive one select for each unit of the phase shifter
final = (work / "results/sky130hd/phase_ctrl/base/6_final.v").read_text()
for port, units in (("i_sel", sys.argv[2]), ("q_sel", sys.argv[3])):
    width = re.search(rf"output\s*\[(\d+):0\]\s*{port}\b", final)
    if not width or int(width.group(1)) + 1 != int(units):
        sys.exit(f"run_flow: the routed {port} is not {units} bits wide, as the phase shifter's units are")
finish = json.loads((logs / "6_report.json").read_text())
route = json.loads((logs / "5_2_route.json").read_text())
counted = ["finish__timing__drv__setup_violation_count", "finish__timing__drv__hold_violation_count",
           "finish__timing__drv__max_slew", "finish__timing__drv__max_cap", "finish__timing__drv__max_fanout"]
missing = [key for key in counted + ["finish__timing__setup__ws", "finish__timing__hold__ws",
                                     "finish__design__instance__area__stdcell"] if key not in finish]
if missing or "detailedroute__route__drc_errors" not in route:
    sys.exit(f"run_flow: the flow's reports lack {missing or 'the route DRC count'}")
violations = sum(int(finish[key]) for key in counted) + int(route["detailedroute__route__drc_errors"])
print(f"violations = {violations}")
print(f"setup_slack_ns = {finish['finish__timing__setup__ws']}")
print(f"hold_slack_ns = {finish['finish__timing__hold__ws']}")
print(f"cell_area_um2 = {finish['finish__design__instance__area__stdcell']}")
PYTHON
