# ---------------------------------------------------------------------------------------------------
# icarus.sh : one wake_seq bench compiled and run in Icarus
# ---------------------------------------------------------------------------------------------------
# Sourced, not run: its exit stops the calling bench.

icarus_run() {
  local name=$1
  local root
  root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
  : "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
  for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "missing tool: $tool" >&2; exit 1; }
  done
  mkdir -p "$SIGNOFF_DIR"

  # compile and run
  iverilog -g2012 -Wall -o "$SIGNOFF_DIR/$name.vvp" "$root/benches/$name.sv" "$root/rtl/wake_seq.sv"
  local status=0
  vvp -n "$SIGNOFF_DIR/$name.vvp" > "$SIGNOFF_DIR/$name.log" 2>&1 || status=$?
  cat "$SIGNOFF_DIR/$name.log"
  if [ "$status" -ne 0 ]; then
    echo "$name: simulation stopped (exit $status)" >&2
    exit 1
  fi
}
