#!/bin/sh
# ============================================================================
# run_logic.sh    Icarus runs of the search logic testbenches
# ============================================================================

set -u

rtl=afc/rtl/shuvik_afc.sv

# Band tables, or the folder in AFC_TABLES
tables=${AFC_TABLES:-afc/tables}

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
vvp -n "$build/afc_tb.vvp" "+tables=$tables" > "$build/afc_tb.log" 2>&1 \
    || fail "vvp failed on the search testbench"
vvp -n "$build/afc_reset_tb.vvp" > "$build/afc_reset_tb.log" 2>&1 \
    || fail "vvp failed on the reset test"

grep -v 'finish called' "$build/afc_tb.log" "$build/afc_reset_tb.log" | sed 's/^[^:]*://'

# ---- figures ----------------------------------------------------------------
missing=0
for figure in logic_failures search_margin_mhz search_margin_tt_mhz \
              search_margin_ss_cold_mhz search_margin_ss_hot_mhz \
              search_margin_ff_cold_mhz search_margin_ff_hot_mhz drift_margin_mhz \
              drift_margin_ss_cold_to_ss_hot_mhz drift_margin_ss_hot_to_ss_cold_mhz \
              drift_margin_ff_cold_to_ff_hot_mhz drift_margin_ff_hot_to_ff_cold_mhz; do
    grep -q "^$figure = " "$build/afc_tb.log" || missing=1
done
grep -q '^reset_unknowns = ' "$build/afc_reset_tb.log" || missing=1
[ "$missing" -eq 0 ] || fail "a figure line is missing"
exit 0
