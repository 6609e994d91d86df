* ============================================================================
* shuvik_vco.spice    VCO top: core, transformer and output buffer
* ============================================================================
.subckt shuvik_vco vdd vss iref en vtune b0 b1 b2 outp outn

* ---- core and tank ---------------------------------------------------------
xcore  vdd vss iref en vtune b0 b1 b2 dp dn gp gn tap vbn   shuvik_core
xxfmr  dp  dn  tap  gn  gp  tap                             shuvik_xfmr
* secondary crossed: the gate of each device follows the far drain

* ---- output ----------------------------------------------------------------
xbuf   vdd vss dp dn outp outn vbn en                       shuvik_buf
.ends shuvik_vco
