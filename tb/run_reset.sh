#!/usr/bin/env bash
# =============================================================================
# run_reset.sh   Reset test of mash_dsp, Icarus
# =============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "run_reset: $tool not found" >&2; exit 1; }
done

iverilog -g2012 -Wall -Wno-timescale -s reset_tb -o "$out/reset_tb.vvp" \
  "$root/rtl/mash_dsp.sv" "$root/tb/reset_tb.sv"

# Release into normal mode, then into test mode
total=0
for mode in 0 1; do
  log=$out/reset_tb_$mode.log
  vvp -n "$out/reset_tb.vvp" +first_mode=$mode > "$log" 2>&1 || {
    cat "$log" >&2
    echo "run_reset: the bench stopped with an error" >&2
    exit 1
  }
  count=$(sed -nE 's/^unknown_outputs = ([0-9]+)$/\1/p' "$log")
  if [[ ! $count =~ ^[0-9]+$ ]]; then
    cat "$log" >&2
    echo "run_reset: no single 'unknown_outputs = N' line in $log" >&2
    exit 1
  fi
  grep -vE '^unknown_outputs = ' "$log" || true
  total=$((total + count))
done

echo "unknown_outputs = $total"
