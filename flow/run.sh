#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?}
flow=$root/flow
design=ihp-sg13g2/mdiv_cal/base
results=$work/orfs/results/$design
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell

step() {
  local log=$1
  shift
  "$@" > "$log" 2>&1 || { tail -n 40 "$log" >&2; return 1; }
}
read_reports() { python3 "$flow/read_reports.py" "$@"; }

# stock flow, run from the run folder so that nothing lands in FLOW_HOME
cd "$work"
step flow.log make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work/orfs" \
  NUM_CORES=2 finish
read_reports route "$work/orfs/reports/$design/5_route_drc.rpt" "$work/orfs/logs/$design/5_2_route.json"

# routed timing, one corner loaded at a time
declare -A liberty=(
  [slow]=sg13g2_stdcell_slow_1p08V_125C.lib
  [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
  step "sta_$corner.log" env CAL_LIBERTY="$kit/lib/${liberty[$corner]}" CAL_RESULTS="$results" \
    CAL_SDC_FILE="$flow/mdiv_cal.sdc" sta -no_init -no_splash -exit "$flow/timing.tcl"
  read_reports timing "$corner" "sta_$corner.log"
done

# reset test on the routed netlist
step gate_compile.log iverilog -g2012 -o gate_reset.vvp "$kit/verilog/sg13g2_udp.v" \
  "$kit/verilog/sg13g2_stdcell.v" "$results/6_final.v" "$root/tests/rtl/mdiv_cal_reset_tb.sv"
step gate_reset.log vvp -n gate_reset.vvp
read_reports unknowns gate_reset.log gate_compile.log
