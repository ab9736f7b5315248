#!/usr/bin/env bash
# almgyr_ctrl through OpenROAD-flow-scripts
set -euo pipefail

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/almgyr_ctrl/base
reports=$work/reports/ihp-sg13g2/almgyr_ctrl/base
rm -rf "$work"
mkdir -p "$work"

# abc writes its scratch files under TMPDIR
export TMPDIR=/tmp
export NUM_CORES=2

# Run the stock flow
echo "flow: synthesis to routed layout"
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" ALMGYR_ROOT="$root" \
  finish > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log"; exit 1; }

# Time the routed layout at each Liberty corner
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
export RESULTS=$results WORK=$work
for corner in slow fast; do
  echo "flow: derated timing at the $corner corner"
  case $corner in
    slow) export LIB=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) export LIB=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  CORNER=$corner openroad -exit -no_init "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$work/sta_$corner.log"; exit 1; }
done

# Write the gate-level and transistor-level netlists
echo "flow: netlists"
cp "$results/6_final.v" "$work/almgyr_ctrl.v"
CELL_SPICE=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
  openroad -exit -no_init "$root/flow/netlist.tcl" > "$work/netlist.log" 2>&1 \
  || { tail -n 20 "$work/netlist.log"; exit 1; }

# Count what the detailed router left
[ -f "$reports/5_route_drc.rpt" ] || { echo "flow: no routing DRC report"; exit 1; }
drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)

# Take the worst of both corners
grep -h "^corner " "$work"/sta_slow.log "$work"/sta_fast.log | awk -v drc="$drc" '
  { setup[NR] = $4; hold[NR] = $6; other = $8 + $10; if (other > worst) worst = other }
  END {
    if (NR != 2) exit 1
    printf "setup_slack_ns = %.3f\n", (setup[1] < setup[2] ? setup[1] : setup[2])
    printf "hold_slack_ns = %.3f\n", (hold[1] < hold[2] ? hold[1] : hold[2])
    printf "violations = %d\n", drc + worst
  }' || { echo "flow: timing figures missing"; exit 1; }

# Take the larger power estimate of both corners, at the clock rate of the constraints
awk '$1 == "Total" && NF == 6 { n++; if ($5 > worst) worst = $5 }
  END { if (n != 2) exit 1; printf "logic_power_uw = %.1f\n", worst * 1e6 }' \
  "$work"/power_slow.rpt "$work"/power_fast.rpt || { echo "flow: power estimate missing"; exit 1; }
