#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------------
# run.sh : wake_seq through the stock OpenROAD flow
# ---------------------------------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "missing flow: $FLOW_HOME/Makefile" >&2; exit 1; }

work="$(mkdir -p "$SIGNOFF_DIR/flow" && cd "$SIGNOFF_DIR/flow" && pwd)"
mkdir -p "$work/tmp"

# flow, then the kit's KLayout deck on the final GDS
# The flow's synthesis stalls in yosys-abc, at no CPU, when TERM is unset (as under signoff) or dumb.
start=$(date +%s)
status=0
( cd "$work" && \
  TMPDIR="$work/tmp" TERM=xterm BERTHQUAD="$root" \
  make -f "$FLOW_HOME/Makefile" \
       DESIGN_CONFIG="$root/flow/config.mk" \
       WORK_HOME="$work" \
       FLOW_HOME="$FLOW_HOME" \
       NUM_CORES=2 \
       finish drc ) > "$work/flow.log" 2>&1 || status=$?
wall=$(( $(date +%s) - start ))
echo "flow_wall_s = $wall"
if [ "$status" -ne 0 ]; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed (exit $status), log: $work/flow.log" >&2
  exit 1
fi

# figures
python3 "$root/flow/parse_reports.py" \
  "$work/logs/ihp-sg13g2/wake_seq/base" \
  "$work/reports/ihp-sg13g2/wake_seq/base"
