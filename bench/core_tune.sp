Shuvik core tune: band 0 at vtune 0.2 V on the extracted core
* ============================================================================
* core_tune.sp    highest frequency of the drawn core
* ============================================================================
* Band 0 grows from a charge seed with en high from the DC operating point.
* The frequency comes from 40 rising zero crossings of the tank after 25 ns.

* ---- supplies and sources --------------------------------------------------
vsup   vsup   0      {vdd}
rsup   vsup   vdd    0.5
iref   iref   0      100u
ven    en_s   0      {vdd}
ren    en_s   en     100
vvt    vt_s   0      0.2
rvt    vt_s   vt     1k
vb0    b0_s   0      0
vb1    b1_s   0      0
vb2    b2_s   0      0
rb0    b0_s   b0     1k
rb1    b1_s   b1     1k
rb2    b2_s   b2     1k

* ---- device under test -----------------------------------------------------
.include $ROOT/spice/shuvik_vco.spice
.include $ROOT/spice/shuvik_xfmr.spice
.include $ROOT/build/xschem/shuvik_buf.spice
xvco   vdd 0 iref en vt b0 b1 b2 outp outn   shuvik_vco

* ---- loads -----------------------------------------------------------------
cloadp outp   0      15f
cloadn outn   0      15f

* ---- start-up seed ---------------------------------------------------------
vseedp seedp  0      pwl(0 0 0.1n 0 0.105n 1)
vseedn seedn  0      pwl(0 0 0.1n 0 0.105n -1)
cseedp seedp  xvco.dp  1f
cseedn seedn  xvco.dn  1f

* ---- analysis and measurement ----------------------------------------------
.save v(xvco.dp) v(xvco.dn)

.control
tran 2p 36n 0 5p
let tank = v(xvco.dp) - v(xvco.dn)
meas tran first when tank=0 rise=1 td=25n
meas tran last  when tank=0 rise=41 td=25n
let f_high_ghz = 40 / (last - first) / 1e9
print f_high_ghz
.endc
.end
