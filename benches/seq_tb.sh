#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------------
# seq_tb.sh : wake_seq bench in Icarus
# ---------------------------------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
mkdir -p "$SIGNOFF_DIR"

# compile and run
iverilog -g2012 -Wall -o "$SIGNOFF_DIR/seq_tb.vvp" "$root/benches/seq_tb.sv" "$root/rtl/wake_seq.sv"
status=0
vvp -n "$SIGNOFF_DIR/seq_tb.vvp" > "$SIGNOFF_DIR/seq_tb.log" 2>&1 || status=$?
cat "$SIGNOFF_DIR/seq_tb.log"
if [ "$status" -ne 0 ]; then
  echo "seq_tb: simulation stopped (exit $status)" >&2
  exit 1
fi

# A run that stopped early, or checked nothing, has no figure.
checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$SIGNOFF_DIR/seq_tb.log")
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$SIGNOFF_DIR/seq_tb.log")
if [ -z "$checks" ] || [ -z "$failures" ]; then
  echo "seq_tb: no checks or failures line" >&2
  exit 1
fi
if [ "$checks" -eq 0 ]; then
  echo "seq_tb: no checks made" >&2
  exit 1
fi
