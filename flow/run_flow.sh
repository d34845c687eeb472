#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/antil_cal/base
reports=$work/reports/ihp-sg13g2/antil_cal/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib

test -f "$root/flow/config.mk" || { echo "run from the project root" >&2; exit 1; }

# the sdc takes the mean clock arrival from the sign-off tool's helper, at the path its timing help gives
helper=$(sed -n 's/^source \(.*sdc\.tcl\)$/\1/p' "$root/flow/antil_cal.sdc")
test -n "$helper" && test -f "$helper" || { echo "the sdc helper ${helper:-of flow/antil_cal.sdc} is missing; install signoff" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work/hooks"

# flow hooks
# the platform's tracks miss the cells' 0.48 by 0.42 grid
cat > "$work/hooks/make_tracks.tcl" <<'EOF'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
EOF

# read the sdc again so the port delays follow the tree, then repair
cat > "$work/hooks/post_cts.tcl" <<'EOF'
set ::clock_tree_built 1
source $::env(ANTIL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
EOF

cat > "$work/hooks/sta.tcl" <<'EOF'
read_liberty $::env(STA_LIB)
read_db $::env(STA_RESULTS)/6_final.odb
read_spef $::env(STA_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(STA_ROOT)/flow/antil_cal.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -group_path_count 5 -digits 3
report_checks -path_delay min -group_path_count 5 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "figure setup [worst_slack -max]"
puts "figure hold [worst_slack -min]"
puts "figure slew [sta::max_slew_violation_count]"
puts "figure capacitance [sta::max_capacitance_violation_count]"
puts "figure fanout [sta::max_fanout_violation_count]"
puts "figure antenna [check_antennas -report_file $::env(STA_REPORT).antenna]"
EOF

# flow
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=4

# sign-off timing, one corner a session
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  STA_LIB=$lib STA_RESULTS=$results STA_ROOT=$root STA_REPORT=$reports/sta_$corner \
    openroad -no_init -threads 4 -exit "$work/hooks/sta.tcl" > "$reports/sta_$corner.log" 2>&1 \
    || { echo "sta failed at the $corner corner, see $reports/sta_$corner.log" >&2; exit 1; }
done

# figures
number='^-?[0-9]+([.][0-9]+)?([eE][-+]?[0-9]+)?$'
figure() {
  local value
  value=$(awk -v name="$2" '$1 == "figure" && $2 == name { print $3 }' "$reports/sta_$1.log")
  [[ $value =~ $number ]] || { echo "no $2 figure in $reports/sta_$1.log" >&2; return 1; }
  echo "$value"
}
lowest() { printf '%s\n' "$@" | sort -g | head -1; }

violations=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$work/logs/ihp-sg13g2/antil_cal/base/5_2_route.json")

slow_setup=$(figure slow setup)
fast_setup=$(figure fast setup)
slow_hold=$(figure slow hold)
fast_hold=$(figure fast hold)
antenna=$(figure slow antenna)
violations=$((violations + antenna))
for corner in slow fast; do
  for check in slew capacitance fanout; do
    count=$(figure $corner $check)
    violations=$((violations + count))
  done
done

echo "setup_slack_ns = $(lowest "$slow_setup" "$fast_setup")"
echo "hold_slack_ns = $(lowest "$slow_hold" "$fast_hold")"
echo "violations = $violations"
