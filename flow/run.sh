#!/usr/bin/env bash
# Stock OpenROAD flow on the trim register into build/flow, then its slack and violations
set -euo pipefail
cd "$(dirname "$0")/.."

for tool in make openroad yosys klayout; do
  command -v "$tool" >/dev/null 2>&1 || { echo "flow: $tool is not installed" >&2; exit 1; }
done

# The machine's default PDK names another kit, so the platform is set here.
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PLATFORM=ihp-sg13g2
export PDK=ihp-sg13g2
[ -d "$FLOW_HOME/platforms/$PLATFORM" ] || { echo "flow: no $PLATFORM platform under $FLOW_HOME" >&2; exit 1; }

work="$PWD/build/flow"
rm -rf "$work"
mkdir -p "$work"
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

"${flow[@]}" finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; echo "flow: the flow failed, see $work/flow.log" >&2; exit 1; }
"${flow[@]}" drc > "$work/drc.log" 2>&1 || { tail -30 "$work/drc.log" >&2; echo "flow: DRC failed, see $work/drc.log" >&2; exit 1; }

results="$work/results/$PLATFORM/gruref_trim_reg/base"
reports="$work/reports/$PLATFORM/gruref_trim_reg/base"
RESULTS="$results" SDC="$PWD/flow/constraint.sdc" \
  SLOW_LIB="$FLOW_HOME/platforms/$PLATFORM/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
  FAST_LIB="$FLOW_HOME/platforms/$PLATFORM/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
  openroad -no_init -exit flow/timing.tcl > "$work/timing.log" 2>&1 \
  || { tail -30 "$work/timing.log" >&2; echo "flow: timing failed, see $work/timing.log" >&2; exit 1; }

logs="$work/logs/$PLATFORM/gruref_trim_reg/base"
python3 -m gruref.flow --timing "$work/timing.log" --route-metrics "$logs/5_2_route.json" \
  --route-log "$logs/5_2_route.log" --drc "$reports/6_drc.lyrdb"
