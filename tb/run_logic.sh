#!/usr/bin/env bash
# =============================================================================
# run_logic.sh   Self-checking bench of mash_dsp, Icarus
# =============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "run_logic: $tool not found" >&2; exit 1; }
done

# Build and run
iverilog -g2012 -Wall -Wno-timescale -s logic_tb -o "$out/logic_tb.vvp" \
  "$root/rtl/mash_dsp.sv" "$root/model/mash_model_pkg.sv" "$root/model/mash_model.sv" \
  "$root/tb/logic_tb.sv"
vvp -n "$out/logic_tb.vvp" +words="$out/logic_words.txt" > "$out/logic_tb.log" 2>&1 || {
  cat "$out/logic_tb.log" >&2
  echo "run_logic: the bench stopped with an error" >&2
  exit 1
}

# Figure
count=$(grep -cE '^failures = [0-9]+$' "$out/logic_tb.log" || true)
if [[ $count -ne 1 ]]; then
  cat "$out/logic_tb.log" >&2
  echo "run_logic: no single 'failures = N' line in $out/logic_tb.log" >&2
  exit 1
fi
grep -vE '^failures = ' "$out/logic_tb.log" || true
grep -E '^failures = [0-9]+$' "$out/logic_tb.log"
