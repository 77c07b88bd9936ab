#!/usr/bin/env bash
# =============================================================================
# run.sh   Routed mash_dsp through ORFS, with slacks and violations
# =============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
work=$out/orfs
lib_dir=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
  echo "flow: $*" >&2
  exit 1
}

for tool in make openroad yosys klayout python3 awk; do
  command -v "$tool" > /dev/null || fail "$tool not found"
done
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the ORFS Makefile"
[[ -d $lib_dir ]] || fail "no sky130_fd_sc_hd Liberty under PDK_ROOT"

# -----------------------------------------------------------------------------
# Stock flow, one thread, in a fresh work folder
# -----------------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# A caller's make passes its jobs down, and ORFS's stages race under -j, so the
# flow's make starts with none of the caller's flags.
unset MAKEFLAGS MFLAGS MAKELEVEL
TIMEFORMAT='%R %U %S'
{ time make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" MASH_ROOT="$root" \
    WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=1 \
    finish > "$out/flow.log" 2>&1 ; } 2> "$out/flow_time.txt" || {
  tail -n 40 "$out/flow.log" >&2
  fail "the ORFS flow stopped, see $out/flow.log"
}
read -r wall user sys_time < "$out/flow_time.txt"
awk -v wall="$wall" -v user="$user" -v sys_time="$sys_time" \
  'BEGIN { printf "flow took %.0f s wall and %.0f s CPU\n", wall, user + sys_time }'

results=$work/results/sky130hd/mash_dsp/base
route_log=$work/logs/sky130hd/mash_dsp/base/5_2_route.log
for file in "$results/6_final.odb" "$results/6_final.spef" "$route_log"; do
  [[ -f $file ]] || fail "$file is missing"
done

# -----------------------------------------------------------------------------
# One corner loaded at a time
# -----------------------------------------------------------------------------
cd "$out"
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name=${corner%%:*}
  FLOW_CORNER=$name \
  FLOW_LIB=$lib_dir/sky130_fd_sc_hd__${corner#*:}.lib \
  FLOW_ODB=$results/6_final.odb \
  FLOW_SPEF=$results/6_final.spef \
  FLOW_SDC=$root/flow/constraint.sdc \
    openroad -no_init -threads 1 -exit "$root/flow/report.tcl" > "$name.log" 2>&1 || {
      tail -n 20 "$name.log" >&2
      fail "the $name report stopped, see $out/$name.log"
    }
  grep -E "^$name " "$name.log" > "$name.txt" || true
done

cd "$root"
python3 -m mash.flow --route-log "$route_log" "$out/slow.txt" "$out/fast.txt"
