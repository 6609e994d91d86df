#!/bin/sh
# ============================================================================
# run_flow.sh    stock flow and two-corner timing of shuvik_afc
# ============================================================================
set -eu

flow_dir=$(cd "$(dirname "$0")" && pwd)
run_dir=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

# ---- tool environment -------------------------------------------------------
# Yosys's abc hangs with a long TMPDIR or with TERM unset or dumb.
export TMPDIR=/tmp
case "${TERM:-dumb}" in dumb) export TERM=xterm ;; esac

cores=$(nproc)
[ "$cores" -gt 2 ] && cores=2
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"

# ---- flow through detailed route and fill -----------------------------------
work=$run_dir/flow
mkdir -p "$work"
flow_make() {
  make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" "$@"
}

flow_make finish > "$run_dir/flow.log" 2>&1 ||
  { tail -n 30 "$run_dir/flow.log" >&2; fail "the flow failed, see $run_dir/flow.log"; }

results=$work/results/ihp-sg13g2/shuvik_afc/base
logs=$work/logs/ihp-sg13g2/shuvik_afc/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
  [ -s "$file" ] || fail "missing $file"
done
slow_lib=$(flow_make -s --no-print-directory print-SLOW_LIB_FILES | sed -n 's/^SLOW_LIB_FILES: *//p')
fast_lib=$(flow_make -s --no-print-directory print-FAST_LIB_FILES | sed -n 's/^FAST_LIB_FILES: *//p')

# ---- openroad scripts -------------------------------------------------------
cat > "$run_dir/layout.tcl" <<'TCL'
read_db $::env(FINAL_ODB)
set block [ord::get_db_block]

drt::check_drc -output_file $::env(DRC_REPORT)
set file [open $::env(DRC_REPORT)]
set drc [regexp -all -line {^\s*violation type:} [read $file]]
close $file

set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}

set antenna [check_antennas -report_file $::env(ANTENNA_REPORT)]

puts "flow_drc_violations = $drc"
puts "flow_unrouted_nets = $unrouted"
puts "flow_antenna_violations = $antenna"
TCL

# The library is read before the database so that every cell links to it.
cat > "$run_dir/sta.tcl" <<'TCL'
foreach library $::env(LIBERTY) { read_liberty $library }
read_db $::env(FINAL_ODB)
read_spef $::env(FINAL_SPEF)

set ::clock_tree_built 1
source $::env(AFC_SDC)
set_timing_derate -early 0.95
set_timing_derate -late  1.05

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

foreach {side check} {max setup min hold} {
  set slack [sta::worst_slack -$side]
  if {abs($slack) > 1e6} { error "no constrained $check path" }
  puts [format "slack_%s_%s_ns = %.4f" $::env(CORNER) $check $slack]
}
TCL

export FINAL_ODB="$results/6_final.odb" FINAL_SPEF="$results/6_final.spef"
export AFC_SDC="$flow_dir/shuvik_afc.sdc"
export DRC_REPORT="$run_dir/drc.rpt" ANTENNA_REPORT="$run_dir/antenna.rpt"

# ---- layout checks ----------------------------------------------------------
openroad -exit -no_init -no_splash -threads "$cores" "$run_dir/layout.tcl" \
  > "$run_dir/layout.log" 2>&1 || fail "layout checks failed, see $run_dir/layout.log"

# ---- timing at each corner --------------------------------------------------
for corner in slow fast; do
  if [ "$corner" = slow ]; then LIBERTY=$slow_lib; else LIBERTY=$fast_lib; fi
  [ -n "$LIBERTY" ] || fail "no Liberty for $corner"
  for library in $LIBERTY; do
    [ -s "$library" ] || fail "missing Liberty $library"
  done
  export LIBERTY CORNER=$corner
  openroad -exit -no_init -no_splash -threads "$cores" "$run_dir/sta.tcl" \
    > "$run_dir/sta_$corner.log" 2>&1 || fail "timing at $corner failed, see $run_dir/sta_$corner.log"
done

# ---- figures ----------------------------------------------------------------
figure() {
  value=$(sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)\$/\1/p" "$2" | tail -n 1)
  [ -n "$value" ] || fail "no $1 in $2"
  echo "$value"
}

# The router's last count, or a fresh check of the filled layout if it finds more
router=$(sed -n 's/^.*DRT-0199\]  *Number of violations = \([0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$router" ] || fail "no violation count in $logs/5_2_route.log"
drc=$(figure flow_drc_violations "$run_dir/layout.log")
[ "$router" -gt "$drc" ] && drc=$router
unrouted=$(figure flow_unrouted_nets "$run_dir/layout.log")
antenna=$(figure flow_antenna_violations "$run_dir/layout.log")
echo "flow_drc_violations = $drc"
echo "flow_unrouted_nets = $unrouted"
echo "flow_antenna_violations = $antenna"
echo "flow_violations = $((drc + unrouted + antenna))"

for corner in slow fast; do
  setup=$(figure "slack_${corner}_setup_ns" "$run_dir/sta_$corner.log")
  hold=$(figure "slack_${corner}_hold_ns" "$run_dir/sta_$corner.log")
  echo "slack_${corner}_setup_ns = $setup"
  echo "slack_${corner}_hold_ns = $hold"
  echo "slack_${corner}_ns = $(echo "$setup $hold" | awk '{print ($1 < $2) ? $1 : $2}')"
done
