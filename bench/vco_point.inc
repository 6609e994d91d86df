* ============================================================================
* vco_point.inc    whole VCO at one band and tuning point, kicked
* ============================================================================
* Needs the parameters band, point and kick.

* ---- tuning points ----------------------------------------------------------
* shuvik/tune.py holds the same list.
.param vtune_v = {point == 0 ? 0.2 : point == 1 ? 0.55 : point == 2 ? 0.65 : 1.0}

* ---- supplies and sources --------------------------------------------------
vsup   vsup   0      {vdd}
rsup   vsup   vdd    0.5
iref   iref   0      100u
ven    en_s   0      {vdd}
ren    en_s   en     100
vvt    vt_s   0      {vtune_v}
rvt    vt_s   vt     1k
vb0    b0_s   0      {vdd*(band - 2*floor(band/2))}
vb1    b1_s   0      {vdd*(floor(band/2) - 2*floor(band/4))}
vb2    b2_s   0      {vdd*floor(band/4)}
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
* 0.64 pC from dn to dp: about 1.1 V peak differential at tt, and no DC current
* through the primary. A band that cannot sustain it decays in the window.
ikick  xvco.dn  xvco.dp  pulse(0 {kick} 0.1n 20p 20p 60p)
