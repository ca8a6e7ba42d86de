#!/usr/bin/env bash
# The SAR logic (rtl/sar_cal.sv) through the stock OpenROAD-flow-scripts flow for ihp-sg13g2
# (flow/config.mk, flow/sar_cal.sdc), then its figures (flow/figures.py): route_violations, and
# setup_slack_ns and hold_slack_ns at the slow and then the fast corner. From the project's root:
#     flow/run.sh
# Every flow output stays under build/flow/ (emptied first); the flow's own output goes to
# build/flow/flow.log. Exits non-zero if the flow fails or a figure can't be read.
set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$PWD
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
WORK="$ROOT/build/flow"
for t in make yosys openroad sta python3; do
  command -v "$t" >/dev/null 2>&1 || { echo "flow: missing tool $t" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }

rm -rf "$WORK" && mkdir -p "$WORK"
start=$(date +%s)
# The flow runs inside build/flow, so that the files it writes to its working folder stay there.
if ! (cd "$WORK" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$ROOT/flow/config.mk" \
      WORK_HOME="$WORK" FLOW_HOME="$FLOW_HOME" NUM_CORES=2 finish) > "$WORK/flow.log" 2>&1; then
  tail -n 20 "$WORK/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $WORK/flow.log" >&2
  exit 1
fi
echo "flow: OpenROAD flow finished in $(( $(date +%s) - start )) s" >&2
python3 flow/figures.py "$WORK"
