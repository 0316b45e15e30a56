#!/usr/bin/env bash
# hoimux_cal place and route

set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work=$(mkdir -p "$SIGNOFF_DIR" && cd "$SIGNOFF_DIR" && pwd)/flow
else
  work=$(dirname "$flow_dir")/build/flow
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
platform_dir=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/hoimux_cal/base
logs=$work/logs/ihp-sg13g2/hoimux_cal/base

say() { echo "flow: $*" >&2; }
fail() { echo "flow: FAILED: $*" >&2; exit 1; }

# Start from an empty run folder
rm -rf "$work"
mkdir -p "$work"
started=$(date +%s)

# Run the stock flow one stage at a time
for stage in synth floorplan place cts route; do
  say "running $stage"
  if ! timeout 1200 make -C "$FLOW_HOME" -j1 \
      DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 \
      "$stage" > "$work/make_$stage.log" 2>&1; then
    tail -30 "$work/make_$stage.log" >&2
    fail "stage $stage, log in $work/make_$stage.log"
  fi
done
[[ -s $results/5_route.odb ]] || fail "no routed database"
say "routed in $(( $(date +%s) - started )) s"

# Write the routed timing session
cat > "$work/timing.tcl" <<'TCL'
set corner $::env(CORNER)
set out $::env(OUT)
read_db $::env(ROUTED_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc $::env(HOIMUX_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/routed.spef
read_spef $out/routed.spef

# Save the critical paths
set outputs [get_ports {trim[*] done}]
set registers [all_registers -clock_pins]
set fields {slew cap fanout}
report_checks -path_delay max -group_path_count 5 -fields $fields -digits 3 > $out/setup.rpt
report_checks -path_delay min -group_path_count 5 -fields $fields -digits 3 > $out/hold.rpt
report_checks -path_delay max -from $registers -to $outputs -format full_clock_expanded -fields $fields -digits 3 > $out/clock_to_trim.rpt
report_checks -path_delay max -from [get_ports cmp] -to $outputs -format full_clock_expanded -fields $fields -digits 3 > $out/cmp_to_trim.rpt
report_checks -path_delay max -from [get_ports cmp] -to [all_registers -data_pins] -fields $fields -digits 3 > $out/cmp.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt
report_net -digits 4 cmp > $out/cmp_net.rpt

# Time the outputs from the falling clk edge at the port
# Every register loads on the falling edge, so a register's output path starts half a period
# after the clock's origin.
set fall [expr {[get_property [get_clocks cal_clk] period] / 2.0}]
set late [lindex [find_timing_paths -path_delay max -from $registers -to $outputs] 0]
if {$late eq ""} { error "no timed path from the registers reaches the outputs" }
set clock_to_trim [expr {[get_property [lindex [get_property $late points] end] arrival] - $fall}]

# Time the path from cmp to the pins from its arrival at the port
set through [lindex [find_timing_paths -path_delay max -from [get_ports cmp] -to $outputs] 0]
if {$through eq ""} { error "no timed path from cmp reaches the outputs" }
set points [get_property $through points]
set cmp_to_trim [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]

# Take the slack of cmp into the registers
set cmp_path [lindex [find_timing_paths -path_delay max -from [get_ports cmp] -to [all_registers -data_pins]] 0]
if {$cmp_path eq ""} { error "no timed path starts at cmp" }
set cmp_slack [get_property $cmp_path slack]

# Read the load on cmp, pins and routed wire, the larger where a range is given
set cmp_load ""
set handle [open $out/cmp_net.rpt r]
foreach line [split [read $handle] "\n"] {
  if {[regexp {Total capacitance:\s*([0-9.]+)(?:-([0-9.]+))?} $line -> low high]} {
    set cmp_load [expr {$high eq "" ? $low : max($low, $high)}]
  }
}
close $handle
if {$cmp_load eq ""} { error "no total capacitance of cmp in $out/cmp_net.rpt" }

set figures [dict create \
  setup_slack_${corner}_ns [worst_slack -max] \
  hold_slack_${corner}_ns [worst_slack -min] \
  clock_to_trim_${corner}_ns $clock_to_trim \
  cmp_to_trim_${corner}_ns $cmp_to_trim \
  cmp_slack_${corner}_ns $cmp_slack \
  cmp_load_${corner}_ff [expr {1000.0 * $cmp_load}]]

# Count routing faults and cells once
if {$corner eq "slow"} {
  set block [ord::get_db_block]
  set unrouted 0
  foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
  }
  set cells 0
  set area 0.0
  set micron [$block getDbUnitsPerMicron]
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[string match sg13g2_fill_* [$master getName]]} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
  }
  dict set figures antenna_violations [check_antennas -report_file $out/antennas.rpt]
  dict set figures unrouted_nets $unrouted
  dict set figures cells $cells
  dict set figures registers [llength [all_registers]]
  dict set figures cell_area_um2 $area
}

set file [open $out/figures.txt w]
dict for {name value} $figures { puts $file [format "%s = %.4f" $name $value] }
close $file
TCL

# Time each corner in its own session
# The typical corner is timed only for the clock-to-trim latency of the typical whole-circuit runs.
for corner in slow typical fast; do
  case $corner in
    slow) lib=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    typical) lib=$platform_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib ;;
    fast) lib=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  say "timing the $corner corner"
  mkdir -p "$work/timing/$corner"
  if ! CORNER=$corner ROUTED_ODB=$results/5_route.odb CORNER_LIB=$lib \
      HOIMUX_SDC=$flow_dir/hoimux_cal.sdc RCX_RULES=$platform_dir/rcx_patterns.rules \
      OUT=$work/timing/$corner \
      timeout 600 openroad -exit -no_init -no_splash -threads 2 "$work/timing.tcl" \
      > "$work/timing/$corner/openroad.log" 2>&1; then
    tail -20 "$work/timing/$corner/openroad.log" >&2
    fail "timing at the $corner corner"
  fi
done

# Read every figure back
declare -A figure
number='^-?[0-9]+(\.[0-9]+)?$'
for corner in slow typical fast; do
  file=$work/timing/$corner/figures.txt
  [[ -s $file ]] || fail "no figures from the $corner corner"
  while IFS= read -r line; do
    name=${line%% = *}
    value=${line#* = }
    [[ $name =~ ^[a-z0-9_]+$ && $value =~ $number ]] || fail "unreadable line '$line' in $file"
    figure[$name]=$value
  done < "$file"
done
for name in setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns \
    clock_to_trim_slow_ns clock_to_trim_typical_ns clock_to_trim_fast_ns \
    cmp_to_trim_slow_ns cmp_to_trim_typical_ns cmp_to_trim_fast_ns cmp_slack_slow_ns cmp_slack_fast_ns \
    cmp_load_slow_ff \
    antenna_violations unrouted_nets \
    cells registers cell_area_um2; do
  [[ -n ${figure[$name]:-} ]] || fail "figure $name was not reported"
done

# Read the routing DRC count of the last detailed routing pass
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || fail "no routing DRC count in $logs/5_2_route.json"
[[ $drc =~ ^[0-9]+$ ]] || fail "unreadable routing DRC count '$drc'"

lower() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f", (a < b) ? a : b }'; }
higher() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f", (a > b) ? a : b }'; }
antenna=${figure[antenna_violations]%.*}
unrouted=${figure[unrouted_nets]%.*}
say "finished in $(( $(date +%s) - started )) s"

cat <<FIGURES
violations = $(( drc + antenna + unrouted ))
drc_violations = $drc
antenna_violations = $antenna
unrouted_nets = $unrouted
setup_slack_ns = $(lower "${figure[setup_slack_slow_ns]}" "${figure[setup_slack_fast_ns]}")
hold_slack_ns = $(lower "${figure[hold_slack_slow_ns]}" "${figure[hold_slack_fast_ns]}")
setup_slack_slow_ns = ${figure[setup_slack_slow_ns]}
setup_slack_fast_ns = ${figure[setup_slack_fast_ns]}
hold_slack_slow_ns = ${figure[hold_slack_slow_ns]}
hold_slack_fast_ns = ${figure[hold_slack_fast_ns]}
clock_to_trim_slow_ns = ${figure[clock_to_trim_slow_ns]}
clock_to_trim_typical_ns = ${figure[clock_to_trim_typical_ns]}
clock_to_trim_fast_ns = ${figure[clock_to_trim_fast_ns]}
cmp_to_trim_slow_ns = ${figure[cmp_to_trim_slow_ns]}
cmp_to_trim_typical_ns = ${figure[cmp_to_trim_typical_ns]}
cmp_to_trim_fast_ns = ${figure[cmp_to_trim_fast_ns]}
clock_to_trim_hot_ns = $(higher "${figure[clock_to_trim_typical_ns]}" "${figure[clock_to_trim_fast_ns]}")
cmp_to_trim_hot_ns = $(higher "${figure[cmp_to_trim_typical_ns]}" "${figure[cmp_to_trim_fast_ns]}")
cmp_load_ff = $(printf %.1f "${figure[cmp_load_slow_ff]}")
cmp_slack_slow_ns = ${figure[cmp_slack_slow_ns]}
cmp_slack_fast_ns = ${figure[cmp_slack_fast_ns]}
cells = ${figure[cells]%.*}
registers = ${figure[registers]%.*}
cell_area_um2 = $(printf %.1f "${figure[cell_area_um2]}")
FIGURES
