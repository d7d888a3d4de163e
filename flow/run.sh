#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh   OpenROAD flow and routed netlist of a sequencer
# ------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

# The design comes from the first argument or COEDA_DESIGN.
design=${1:-${COEDA_DESIGN:-coeda_seq}}
case $design in
    coeda_seq)   config=config.mk;   folder=flow;   target=seq;   width=8  ;;
    coeda12_seq) config=config12.mk; folder=flow12; target=seq12; width=12 ;;
    *)           echo "run.sh: no flow for $design, only coeda_seq and coeda12_seq" >&2; exit 1 ;;
esac
export DESIGN_NAME=$design

work=$(mkdir -p "${SIGNOFF_DIR:-$root/build/$folder}" && cd "${SIGNOFF_DIR:-$root/build/$folder}" && pwd)

# Yosys's ABC can hang when TERM is unset and TMPDIR is long, as under
# signoff.
export TMPDIR=/tmp

# ------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------

# The flow's steps must run in order, so a parallel make above this
# script does not pass its jobs on.
unset MAKEFLAGS MFLAGS MAKELEVEL

# Make judges each step by file dates alone, so a changed setting would
# leave an old step in place. Every run starts empty.
rm -rf "$work"/{logs,objects,reports,results} "$work"/timing_*

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/$config" \
        WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi

# ------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------

COEDA_WORK="$work" COEDA_WIDTH=$width openroad -exit -no_init "$root/flow/netlist.tcl" \
    > "$work/netlist.log" 2>&1 || { cat "$work/netlist.log" >&2; exit 1; }

# The benches must simulate this routed block, so a netlist from another
# run of the flow fails here.
subcircuit() {
    awk -v design="$design" \
        'tolower($1) == ".subckt" && $2 == design { found = 1 }
         found && NF && !/^\*/ { print }
         tolower($1) == ".ends" { found = 0 }' "$1"
}
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    routed=$(subcircuit "$work/$design.spice")
    simulated=$(subcircuit "$SIGNOFF_NETLIST")
    if [ -z "$routed" ] || [ "$routed" != "$simulated" ]; then
        echo "run.sh: $design in $SIGNOFF_NETLIST is not this routed block, make $target rebuilds it" >&2
        exit 1
    fi
fi

# ------------------------------------------------------------------
# Pins and power stripes
# ------------------------------------------------------------------

"${PYTHON_EXE:-python3}" "$root/flow/layout.py" \
    "$work/results/sky130hd/$design/base/6_final.gds" $design > "$work/layout.txt" ||
    { cat "$work/layout.txt" >&2; exit 1; }

# ------------------------------------------------------------------
# Timing at each library
# ------------------------------------------------------------------

libraries="ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95"

for library in $libraries; do
    COEDA_WORK="$work" COEDA_FLOW="$root/flow" COEDA_LIBRARY="$library" \
        openroad -exit -no_init "$root/flow/timing.tcl" > "$work/timing_$library.log" 2>&1 ||
        { cat "$work/timing_$library.log" >&2; exit 1; }
done

# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

python3 - "$work" $design $libraries <<'PYTHON'
import json
import sys
from pathlib import Path

work = Path(sys.argv[1])
libraries = sys.argv[3:]
logs = work / "logs/sky130hd" / sys.argv[2] / "base"

def figure(value, source):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or value != value or abs(value) > 1e20:
        sys.exit(f"run.sh: {source} is not a figure: {value}")
    return value

slack = {"setup": {}, "hold": {}}
for library in libraries:
    report = work / f"timing_{library}.txt"
    try:
        lines = dict(line.split() for line in report.read_text().splitlines())
        for check in slack:
            slack[check][library] = figure(float(lines[check]), f"{check} in {report}")
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"run.sh: no slack in {report}: {error}")

for check, name in (("setup", "setup_slack_ns"), ("hold", "hold_slack_ns")):
    print(f"{name} = {min(slack[check].values()):g}")
    for library in libraries:
        label = "_".join(library.lower().split("_")[:2])
        print(f"{check}_slack_{label}_ns = {slack[check][library]:g}")

report, key = logs / "5_2_route.json", "detailedroute__route__drc_errors"
try:
    value = json.loads(report.read_text())[key]
except (OSError, ValueError, KeyError) as error:
    sys.exit(f"run.sh: no {key} in {report}: {error}")
print(f"route_violations = {figure(value, f'{key} in {report}'):g}")
PYTHON
