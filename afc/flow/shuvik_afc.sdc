# ============================================================================
# shuvik_afc.sdc    clocks and port budgets of the band-select logic
# ============================================================================

source /opt/signoff/sdc.tcl

# ---- clocks -----------------------------------------------------------------
create_clock -name clk_div -period 3.333 [get_ports clk_div]
create_clock -name clk_ref -period 10.0  [get_ports clk_ref]

# ---- crossings ----------------------------------------------------------------
# The gate and its echo cross through two-stage synchronisers, and clk_ref takes
# the count only after the echo has fallen, when the count has been still for two
# clk_div cycles. Each crossing is held within one clk_div period, with no hold
# check, instead of being left untimed.
set_max_delay -ignore_clock_latency 3.0 -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_max_delay -ignore_clock_latency 3.0 -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ---- drive, load and derate -------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- port budgets -----------------------------------------------------------
set ref_inputs [get_ports {start ndiv[*] window[*]}]
set ref_clock  [at_mean_arrival clk_ref]

set_input_delay  {*}$ref_clock -max 2.0 $ref_inputs
set_input_delay  {*}$ref_clock -min 0.1 $ref_inputs
set_output_delay {*}$ref_clock -max 2.0 [all_outputs]
set_output_delay {*}$ref_clock -min 0.0 [all_outputs]

# ---- reset ------------------------------------------------------------------
# rst_n only clears the two release pipes, and each domain's reset is timed from
# its own pipe (recovery and removal). The port keeps a bound and no hold check.
set_input_delay -clock clk_ref 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency 3.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
