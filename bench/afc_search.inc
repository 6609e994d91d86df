* ============================================================================
* afc_search.inc    whole VCO, divider and search RTL with their sources
* ============================================================================
* Needs the parameters ndiv_value, window_value, ref_period, vcal, kick and
* t_top. vtune steps from vcal to 1.0 V at t_top.

* ---- supplies and sources --------------------------------------------------
vsup   vsup   0      {vdd}
rsup   vsup   vdd    0.5
iref   iref   0      100u
ven    en_s   0      {vdd}
ren    en_s   en     100
vvt    vt_s   0      pwl(0 {vcal} {t_top} {vcal} {t_top + 100p} 1.0)
rvt    vt_s   vt     1k

* reference clock, 100 ps edges through 50 ohm
vref   ref_s  0      pulse(0 {vdd} 5n 100p 100p {ref_period/2 - 100p} {ref_period})
rref   ref_s  clk_ref 50
vrst   rst_s  0      pwl(0 0 20n 0 20.1n {vdd})
rrst   rst_s  rst_n  50
vstart start_s 0     pwl(0 0 32n 0 32.1n {vdd} 52n {vdd} 52.1n 0)
rstart start_s start 50

* target ratio and window, one level a bit
vn8    n8     0      {vdd*(floor(ndiv_value/256) - 2*floor(ndiv_value/512))}
vn7    n7     0      {vdd*(floor(ndiv_value/128) - 2*floor(ndiv_value/256))}
vn6    n6     0      {vdd*(floor(ndiv_value/64) - 2*floor(ndiv_value/128))}
vn5    n5     0      {vdd*(floor(ndiv_value/32) - 2*floor(ndiv_value/64))}
vn4    n4     0      {vdd*(floor(ndiv_value/16) - 2*floor(ndiv_value/32))}
vn3    n3     0      {vdd*(floor(ndiv_value/8) - 2*floor(ndiv_value/16))}
vn2    n2     0      {vdd*(floor(ndiv_value/4) - 2*floor(ndiv_value/8))}
vn1    n1     0      {vdd*(floor(ndiv_value/2) - 2*floor(ndiv_value/4))}
vn0    n0     0      {vdd*(ndiv_value - 2*floor(ndiv_value/2))}
vw1    w1     0      {vdd*floor(window_value/2)}
vw0    w0     0      {vdd*(window_value - 2*floor(window_value/2))}

* ---- device under test -----------------------------------------------------
.include $ROOT/spice/shuvik_vco.spice
.include $ROOT/spice/shuvik_core.spice
.include $ROOT/spice/shuvik_xfmr.spice
xvco   vdd 0 iref en vt b0 b1 b2 outp outn   shuvik_vco
xdiv   vdd 0 outp outn en divout              shuvik_div

* ---- search logic through its bridges ---------------------------------------
* Equal thresholds: a band between them would reach the RTL as a second edge.
.model to_logic  adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_level  dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
.model afc_rtl   d_cosim simulation="ivlng" sim_args=["$ROOT/build/afc/shuvik_afc_cosim.vvp"]
abridge_in  [clk_ref rst_n start n8 n7 n6 n5 n4 n3 n2 n1 n0 w1 w0 divout]
+           [d_ref d_rst d_start d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_w1 d_w0 d_div] to_logic
adut        [d_ref d_rst d_start d_n8 d_n7 d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_w1 d_w0 d_div]
+           [d_b2 d_b1 d_b0 d_busy d_done d_error] afc_rtl
abridge_out [d_b2 d_b1 d_b0 d_busy d_done d_error] [b2_s b1_s b0_s busy done range_error] to_level
rb0    b0_s   b0     1k
rb1    b1_s   b1     1k
rb2    b2_s   b2     1k

* ---- loads and kick -----------------------------------------------------------
cloadp outp   0      15f
cloadn outn   0      15f
cdiv   divout 0      20f
ikick  xvco.dn  xvco.dp  pulse(0 {kick} 0.1n 20p 20p 60p)
