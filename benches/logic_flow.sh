#!/bin/sh
set -eu

root=$(pwd)
work="${SIGNOFF_DIR:-build/logic/flow}"
mkdir -p "$work"
work=$(cd "$work" && pwd)
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
slow_lib="$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib"
fast_lib="$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib"

for file in "$root/rtl/los_filter.sv" "$root/rtl/los_filter.sdc" "$slow_lib" "$fast_lib" "$FLOW_HOME/Makefile"; do
  [ -f "$file" ] || { echo "logic_flow: $file is missing" >&2; exit 1; }
done

# FLOW
# The die is larger than the cells need, so that the kit's met4 and met5 straps fit on it.
cat > "$work/config.mk" <<EOF
export DESIGN_NAME = los_filter
export DESIGN_NICKNAME = los_filter
export PLATFORM = sky130hd
export VERILOG_FILES = $root/rtl/los_filter.sv
export SDC_FILE = $root/rtl/los_filter.sdc
export SYNTH_HDL_FRONTEND = slang
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export CORNERS = slow fast
export SLOW_LIB_FILES = $slow_lib
export FAST_LIB_FILES = $fast_lib
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 7
export NUM_CORES = 3
EOF

rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$work/config.mk" WORK_HOME="$work" finish) \
  > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; echo "logic_flow: the flow failed" >&2; exit 1; }

results="$work/results/sky130hd/los_filter/base"
reports="$work/reports/sky130hd/los_filter/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
  [ -f "$file" ] || { echo "logic_flow: the flow left no $file" >&2; exit 1; }
done

# ROUTED RESULT
# One session a corner, each reading only its own Liberty and the routed parasitics.
cat > "$work/report.tcl" <<'EOF'
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
report_checks -path_delay min_max -format full_clock_expanded
puts "figure setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "figure hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
if {$::env(CORNER) eq "slow"} {
  puts "figure antenna_violations [check_antennas]"
  set block [ord::get_db_block]
  set area 0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] ne "CORE"} { continue }
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  }
  set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
  puts "figure cell_area_um2 [expr {double($area) / $dbu / $dbu}]"
}
EOF

for corner in slow fast; do
  if [ "$corner" = slow ]; then lib="$slow_lib"; else lib="$fast_lib"; fi
  CORNER=$corner LIB="$lib" RESULTS="$results" SDC="$root/rtl/los_filter.sdc" \
    openroad -exit -no_init -threads 1 "$work/report.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { tail -20 "$work/sta_$corner.log" >&2; exit 1; }
  if grep -E '^\[(ERROR|WARNING) (STA|ORD|ODB)' "$work/sta_$corner.log" >&2; then
    echo "logic_flow: OpenSTA complained at the $corner corner" >&2; exit 1
  fi
done

# FIGURES
# value CORNER NAME: one figure that the corner's session printed
value() {
  found=$(sed -n "s/^figure $2 \([-0-9.e+]*\)$/\1/p" "$work/sta_$1.log")
  [ -n "$found" ] || { echo "logic_flow: no $2 at the $1 corner" >&2; exit 1; }
  echo "$found"
}

setup_slow=$(value slow setup_slack_ns)
hold_slow=$(value slow hold_slack_ns)
setup_fast=$(value fast setup_slack_ns)
hold_fast=$(value fast hold_slack_ns)
for slack in "$setup_slow" "$setup_fast" "$hold_slow" "$hold_fast"; do
  awk -v slack="$slack" 'BEGIN { exit !(slack < 20) }' \
    || { echo "logic_flow: a slack of $slack ns is longer than the period, so no path was timed" >&2; exit 1; }
done
antennas=$(value slow antenna_violations)
area=$(value slow cell_area_um2)
routing=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)

echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
awk -v a="$setup_slow" -v b="$setup_fast" 'BEGIN { printf "setup_slack_ns = %s\n", (a < b ? a : b) }'
awk -v a="$hold_slow" -v b="$hold_fast" 'BEGIN { printf "hold_slack_ns = %s\n", (a < b ? a : b) }'
echo "routing_violations = $routing"
echo "antenna_violations = $antennas"
echo "route_violations = $((routing + antennas))"
echo "cell_area_um2 = $area"
