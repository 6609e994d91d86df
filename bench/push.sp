Shuvik push: frequency against supply
* ============================================================================
* push.sp    band 4, vtune 0.6 V, supply 25 mV either side
* ============================================================================
.param dv = -0.025
.param kick = 8m

* ---- supplies and sources --------------------------------------------------
vsup   vsup   0      {vdd + dv}
rsup   vsup   vdd    0.5
iref   iref   0      100u
ven    en_s   0      {vdd + dv}
ren    en_s   en     100
vvt    vt_s   0      0.6
rvt    vt_s   vt     1k
vb0    b0_s   0      0
vb1    b1_s   0      0
vb2    b2_s   0      {vdd + dv}
rb0    b0_s   b0     1k
rb1    b1_s   b1     1k
rb2    b2_s   b2     1k

* ---- device under test -----------------------------------------------------
.include $ROOT/spice/shuvik_vco.spice
.include $ROOT/spice/shuvik_core.spice
.include $ROOT/spice/shuvik_xfmr.spice
xvco   vdd 0 iref en vt b0 b1 b2 outp outn   shuvik_vco

* ---- loads -----------------------------------------------------------------
cloadp outp   0      15f
cloadn outn   0      15f

* ---- start-up kick ----------------------------------------------------------
* 0.64 pC from dn to dp starts the tank near its final amplitude
ikick  xvco.dn  xvco.dp  pulse(0 {kick} 0.1n 20p 20p 60p)

* ---- analysis --------------------------------------------------------------
.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
tran 2p 16n 0 5p
rusage time traniter tranpoints accept rejected
let vout = v(outp) - v(outn)
wrdata push_low.dat vout
destroy all
alterparam dv = 0.025
reset
tran 2p 16n 0 5p
rusage time traniter tranpoints accept rejected
let vout = v(outp) - v(outn)
wrdata push_high.dat vout
.endc
.end
