#!/bin/sh
# ============================================================================
# run_logic.sh    Icarus runs of the search logic testbenches
# ============================================================================

set -u

rtl=afc/rtl/shuvik_afc.sv

# Band tables, or the folder in AFC_TABLES. AFC_EVERY_PHASE=1 searches each
# target of the fine sweep at every phase of clk_div.
tables=${AFC_TABLES:-afc/tables}
phases=
[ "${AFC_EVERY_PHASE:-0}" = 1 ] && phases=+every_phase

fail() {
    echo "run_logic: $*" >&2
    exit 1
}

# ---- build folder -----------------------------------------------------------
if [ -n "${SIGNOFF_DIR:-}" ]; then
    build=$SIGNOFF_DIR
    mkdir -p "$build" || fail "cannot create $build"
else
    build=$(mktemp -d) || fail "cannot create a build folder"
    trap 'rm -rf "$build"' EXIT
fi

# ---- compile ----------------------------------------------------------------
iverilog -g2012 -o "$build/afc_tb.vvp" afc/tb/shuvik_afc_tb.sv "$rtl" \
    || fail "iverilog failed on the search testbench"
iverilog -g2012 -o "$build/afc_reset_tb.vvp" afc/tb/shuvik_afc_reset_tb.sv "$rtl" \
    || fail "iverilog failed on the reset test"

# ---- run --------------------------------------------------------------------
vvp -n "$build/afc_tb.vvp" "+tables=$tables" $phases > "$build/afc_tb.log" 2>&1 \
    || fail "vvp failed on the search testbench"
vvp -n "$build/afc_reset_tb.vvp" > "$build/afc_reset_tb.log" 2>&1 \
    || fail "vvp failed on the reset test"

grep -v 'finish called' "$build/afc_tb.log" "$build/afc_reset_tb.log" | sed 's/^[^:]*://'

# ---- figures ----------------------------------------------------------------
# Every corner of the index prints its margin, every pair its drift, and each
# kind of corner that the index holds its least figures.
index=$tables/index.txt
[ -r "$index" ] || fail "no index of band tables in $tables"
figures=$(awk '!/^#/ && NF == 3 {
                 print "search_margin_" $1 "_mhz"
                 if ($2 != "-") print "drift_margin_" $1 "_to_" $2 "_mhz"
                 if ($3 == "signoff") signoff = 1; else crossing = 1
               }
               END {
                 if (signoff) print "search_margin_mhz drift_margin_mhz"
                 if (crossing) print "crossing_margin_mhz crossing_drift_margin_mhz crossing_misses"
               }' "$index")

missing=0
for figure in logic_failures $figures; do
    grep -q "^$figure = " "$build/afc_tb.log" || { echo "run_logic: no figure $figure" >&2; missing=1; }
done
grep -q '^reset_unknowns = ' "$build/afc_reset_tb.log" || missing=1
[ "$missing" -eq 0 ] || fail "a figure line is missing"
exit 0
