#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh   OpenROAD flow and routed netlist of coeda_seq
# ------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)
variant=sky130hd/coeda_seq/base

# Yosys's ABC can hang when TERM is unset and TMPDIR is long, as under
# signoff.
export TMPDIR=/tmp

# ------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------

# Make judges each step by file dates alone, so a changed setting would
# leave an old step in place. Every run starts empty.
rm -rf "$work"/{logs,objects,reports,results}

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

COEDA_WORK="$work" openroad -exit -no_init "$root/flow/netlist.tcl" > "$work/netlist.log" 2>&1 ||
    { cat "$work/netlist.log" >&2; exit 1; }

# The benches must simulate this routed block, so a netlist from another
# run of the flow fails here.
subcircuit() {
    awk 'tolower($1) == ".subckt" && $2 == "coeda_seq" { found = 1 }
         found && NF && !/^\*/ { print }
         tolower($1) == ".ends" { found = 0 }' "$1"
}
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    routed=$(subcircuit "$work/coeda_seq.spice")
    simulated=$(subcircuit "$SIGNOFF_NETLIST")
    if [ -z "$routed" ] || [ "$routed" != "$simulated" ]; then
        echo "run.sh: coeda_seq in $SIGNOFF_NETLIST is not this routed block, make seq rebuilds it" >&2
        exit 1
    fi
fi

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

python3 - "$work/logs/$variant" <<'PYTHON'
import json
import sys
from pathlib import Path

logs = Path(sys.argv[1])
figures = [("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
           ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
           ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors")]

for name, report, key in figures:
    try:
        value = json.loads((logs / report).read_text())[key]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"run.sh: no {key} in {logs / report}: {error}")
    if not isinstance(value, (int, float)) or value != value or abs(value) > 1e20:
        sys.exit(f"run.sh: {key} in {logs / report} is not a figure: {value}")
    print(f"{name} = {value:g}")
PYTHON
