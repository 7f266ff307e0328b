#!/usr/bin/env bash
# flow: rtl/trim_sar.sv through OpenROAD-flow-scripts on IHP SG13G2
# (sg13g2_stdcell, flow/config.mk), then parasitics at max and min RC
# (flow/extract.tcl) and STA at the slow and fast corners with a 5% derate
# (flow/sta.tcl, flow/constraint.sdc). Run from the project's root (make flow;
# signoff's command bench). Prints only figures, `name = number`:
#   setup_slack_ns, hold_slack_ns  worst of the slow and fast corners
#   route_violations               detailed router's violations after routing
#   core_area_um2, die_area_um2, cell_count (fillers aside)
# Build output in build/flow (emptied first); build/flow/report.txt has the
# per-corner slacks, worst paths, checks and the run's CPU time. Exits non-zero
# when a step fails or a figure is missing.
set -euo pipefail
export TMPDIR=/tmp

fail() { echo "flow: $*" >&2; exit 1; }
root=$(pwd)
[ -f "$root/rtl/trim_sar.sv" ] && [ -f "$root/flow/config.mk" ] || fail "run from the project's root"
[ -n "${FLOW_HOME:-}" ] && [ -d "$FLOW_HOME" ] || fail "FLOW_HOME (OpenROAD-flow-scripts' flow/) is not set"
for tool in make yosys openroad klayout /usr/bin/time; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

work="$root/build/flow"
rm -rf "$work"
mkdir -p "$work"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
export WIGTRIM_RESULTS="$work/results/ihp-sg13g2/trim_sar/base"
export RCX_RULES="$platform/rcx_patterns.rules"
export TYP_LIB="$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
export SLOW_LIB="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
export FAST_LIB="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
export WIGTRIM_SDC="$root/flow/constraint.sdc"
export WIGTRIM_SPEF_SLOW="$work/slow.spef" WIGTRIM_SPEF_FAST="$work/fast.spef"
export WIGTRIM_FIGURES="$work/figures.txt" WIGTRIM_REPORT="$work/report.txt"

# Each step's wall and CPU time (user + system, children included) goes to times.txt.
step() {
  local name=$1; shift
  /usr/bin/time -o "$work/time.$name" -f "%e %U %S" "$@" > "$work/$name.log" 2>&1 \
    || { tail -n 30 "$work/$name.log" >&2; fail "step $name failed (log: build/flow/$name.log)"; }
  read -r wall user sys < <(tail -n 1 "$work/time.$name")
  echo "$name wall_s $wall cpu_s $(awk -v u="$user" -v s="$sys" 'BEGIN {print u + s}')" >> "$work/times.txt"
}

# 1. ORFS: synthesis (yosys, slang) to routing, fill and the final database.
step orfs make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
# 2. Parasitics of the routed block at max and min RC, one session each.
step rcx_slow env WIGTRIM_RC_FACTOR=1.11 WIGTRIM_SPEF="$WIGTRIM_SPEF_SLOW" \
  openroad -no_splash -threads 1 -exit "$root/flow/extract.tcl"
step rcx_fast env WIGTRIM_RC_FACTOR=0.89 WIGTRIM_SPEF="$WIGTRIM_SPEF_FAST" \
  openroad -no_splash -threads 1 -exit "$root/flow/extract.tcl"
# 3. STA at both corners, routing violations, area and cells.
step sta openroad -no_splash -threads 1 -exit "$root/flow/sta.tcl"

# Every figure once, each a number; nothing else on stdout.
for name in setup_slack_ns hold_slack_ns route_violations core_area_um2 die_area_um2 cell_count; do
  n=$(grep -cE "^$name = -?[0-9]+(\.[0-9]+)?$" "$WIGTRIM_FIGURES" || true)
  [ "$n" = 1 ] || fail "figure $name not read from $WIGTRIM_FIGURES"
done
[ "$(wc -l < "$WIGTRIM_FIGURES")" = 6 ] || fail "unexpected lines in $WIGTRIM_FIGURES"
awk '{w += $3; c += $5} END {printf "total wall_s %.1f cpu_s %.1f\n", w, c}' "$work/times.txt" >> "$work/times.txt"
cat "$work/times.txt" >> "$WIGTRIM_REPORT"
cat "$WIGTRIM_FIGURES"
