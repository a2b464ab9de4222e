#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------------
# seq_tb.sh : wake_seq bench in Icarus
# ---------------------------------------------------------------------------------------------------
set -euo pipefail

source "$(dirname "$0")/icarus.sh"
icarus_run seq_tb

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
