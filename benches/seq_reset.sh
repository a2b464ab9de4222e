#!/usr/bin/env bash
# ---------------------------------------------------------------------------------------------------
# seq_reset.sh : wake_seq reset test in Icarus
# ---------------------------------------------------------------------------------------------------
set -euo pipefail

source "$(dirname "$0")/icarus.sh"
icarus_run seq_reset

# figures
# The count means something only if the outputs were unknown before reset, with unknown inputs held.
figure() { sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$SIGNOFF_DIR/seq_reset.log"; }
before=$(figure unknown_before_reset)
inputs=$(figure unknown_input_samples)
samples=$(figure output_samples)
unknown=$(figure unknown_outputs)
if [ -z "$before" ] || [ -z "$inputs" ] || [ -z "$samples" ] || [ -z "$unknown" ]; then
  echo "seq_reset: a figure line is missing" >&2
  exit 1
fi
if [ "$before" -eq 0 ] || [ "$inputs" -eq 0 ] || [ "$samples" -eq 0 ]; then
  echo "seq_reset: no unknown output before reset, no unknown input or no sample after it" >&2
  exit 1
fi
