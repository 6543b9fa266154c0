#!/usr/bin/env bash
# The wrapper logic through the stock OpenROAD flow on ihp-sg13g2, then sign-off timing at the
# slow and fast corners, one Liberty at a time, with a 5% derate (flow/sta.tcl).
# Prints, as "name = number" (dun_tcam/flowfig.py): route_violations, setup_slack_slow_ns,
# hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns, and the parts of
# route_violations: drc_errors (detailed routing's DRC), antenna_nets (nets that break the
# antenna rule after routing), drv_violations (max slew, capacitance and fanout at both corners
# of the sign-off timing) and klayout_drc (the platform's KLayout deck on the final GDS, its
# width, space, enclosure and layer rules). The deck's global density and 800 um window
# coverage findings are chip-level fill rules: printed as density_findings, not counted.
# Then the kit's LU.b and wide-line spaces measured on the final GDS by dun_tcam/rules.py, each
# figure prefixed wrap_ (wrap_lub_max_um, wrap_m1_wide_space_um, wrap_m1_wide_lines, ...).
# Exits non-zero when a step fails or a figure can't be read.
#
#   FLOW_RTL   the wrapper's SystemVerilog folder (default: rtl)
#   FLOW_TOP   its top module (default: tcam_wrap)
#   FLOW_WORK  the flow's WORK_HOME (default: build/flow; emptied first)
#   FLOW_CORES threads for the flow's tools (default: 2)
set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$(pwd)
# yosys-abc can hang under a long TMPDIR
export TMPDIR=/tmp

die() { echo "flow: $*" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] || die "FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)"
[ -f "$FLOW_HOME/Makefile" ] || die "no ORFS Makefile under FLOW_HOME=$FLOW_HOME"
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null 2>&1 || die "missing tool: $tool"
done

FLOW_RTL=$(realpath -m "${FLOW_RTL:-rtl}")
FLOW_TOP=${FLOW_TOP:-tcam_wrap}
WORK=$(realpath -m "${FLOW_WORK:-build/flow}")
CORES=${FLOW_CORES:-2}
compgen -G "$FLOW_RTL/*.sv" >/dev/null || die "no SystemVerilog in $FLOW_RTL"

rm -rf "$WORK"
mkdir -p "$WORK/sta"
PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2
RESULTS=$WORK/results/ihp-sg13g2/tcam_wrap/base
LOGS=$WORK/logs/ihp-sg13g2/tcam_wrap/base
REPORTS=$WORK/reports/ihp-sg13g2/tcam_wrap/base

# the stock flow, run from the work folder so that nothing lands in the project or FLOW_HOME
start=$(date +%s)
if ! (cd "$WORK" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
        FLOW_DIR="$ROOT/flow" FLOW_RTL="$FLOW_RTL" FLOW_TOP="$FLOW_TOP" \
        NUM_CORES="$CORES" finish drc) >"$WORK/flow.log" 2>&1; then
  tail -n 40 "$WORK/flow.log" >&2
  die "the ORFS flow failed (log: $WORK/flow.log)"
fi
echo "flow: ORFS took $(( $(date +%s) - start )) s (log: $WORK/flow.log)"
for f in "$RESULTS/6_final.odb" "$RESULTS/6_final.gds" "$REPORTS/6_drc.lyrdb"; do
  [ -s "$f" ] || die "the flow left no $f"
done

# sign-off timing, one corner's Liberty at a time
declare -A lib=([slow]="$PLATFORM_DIR/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
                [fast]="$PLATFORM_DIR/lib/sg13g2_stdcell_fast_1p32V_m40C.lib")
for corner in slow fast; do
  log=$WORK/sta/sta_$corner.log
  if ! FLOW_CORNER=$corner FLOW_LIB="${lib[$corner]}" FLOW_ODB="$RESULTS/6_final.odb" \
       FLOW_SDC="$ROOT/flow/constraint.sdc" FLOW_RCX="$PLATFORM_DIR/rcx_patterns.rules" \
       FLOW_OUT="$WORK/sta" openroad -no_init -no_splash -threads "$CORES" -exit flow/sta.tcl >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    die "sign-off timing at $corner failed (log: $log)"
  fi
done

python3 - "$LOGS/6_report.json" <<'PY' || true
import json, sys
m = json.load(open(sys.argv[1]))
print("flow: %d cells, %.1f um2 of cells (fillers aside), core %.1f um2, die %.1f um2"
      % (m["finish__design__instance__count__stdcell"], m["finish__design__instance__area__stdcell"],
         m["finish__design__core__area"], m["finish__design__die__area"]))
PY
python3 -m dun_tcam.flowfig --route "$LOGS/5_2_route.json" --lyrdb "$REPORTS/6_drc.lyrdb" \
  --sta slow="$WORK/sta/sta_slow.log" --sta fast="$WORK/sta/sta_fast.log"

# LU.b and the wide-line spaces of the routed wrapper
start=$(date +%s)
rules=$(python3 -m dun_tcam.rules "$RESULTS/6_final.gds") || die "the rule measurement of $RESULTS/6_final.gds failed"
echo "flow: rules took $(( $(date +%s) - start )) s"
sed 's/^/wrap_/' <<<"$rules"
