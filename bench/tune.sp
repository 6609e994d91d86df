Shuvik tune: every band at vtune 0.2, 0.55, 0.65 and 1.0 V
* ============================================================================
* tune.sp    band and tuning sweep of the whole VCO
* ============================================================================
* Each band grows from a charge seed with en high from the DC operating point.
* vtune steps at 18, 46 and 74 ns; the post measures the last 8 ns before each
* step and the end (shuvik/tune.py holds the same windows).

.param band = 0
.param seed_v = 1

* ---- supplies and sources --------------------------------------------------
vsup   vsup   0      {vdd}
rsup   vsup   vdd    0.5
iref   iref   0      100u
ven    en_s   0      {vdd}
ren    en_s   en     100
vvt    vt_s   0      pwl(0 0.2 18n 0.2 18.05n 0.55 46n 0.55 46.05n 0.65 74n 0.65 74.05n 1.0)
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

* ---- start-up seed ---------------------------------------------------------
* Charge through 1 fF on each side, opposite in sign: a differential kick of
* about 1 mV that forces no DC current through the primary.
vseedp seedp  0      pwl(0 0 0.1n 0 0.105n {seed_v})
vseedn seedn  0      pwl(0 0 0.1n 0 0.105n {-seed_v})
cseedp seedp  xvco.dp  1f
cseedn seedn  xvco.dn  1f

* ---- analysis --------------------------------------------------------------
* Inner nets carry the flat names of the extracted core (xvar_gp). make writes a
* copy with hierarchical names for the schematic leaves (build/bench/tune.sp).
.save v(xvco.dp) v(xvco.dn) v(xvco.gp) v(xvco.gn) v(xvco.tap) v(outp) v(outn) v(vt) v(vdd) vsup#branch
+ v(xvco.xcore.xvar_gp) v(xvco.xcore.xvar_gn)
+ v(xvco.xcore.xband_sp1) v(xvco.xcore.xband_sn1) v(xvco.xcore.xband_g0)

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
  alterparam band = $code
  reset
  tran 2p 102n 0 5p
  let tank = v(xvco.dp) - v(xvco.dn)
  let vout = v(outp) - v(outn)
  let idd = -vsup#branch
  let vtune = v(vt)
  let tap = v(xvco.tap)
  let dp = v(xvco.dp)
  let dn = v(xvco.dn)
  let gp = v(xvco.gp)
  let gn = v(xvco.gn)
  let vdd = v(vdd)
  let vgp = v(xvco.xcore.xvar_gp)
  let vgn = v(xvco.xcore.xvar_gn)
  let sp1 = v(xvco.xcore.xband_sp1)
  let sn1 = v(xvco.xcore.xband_sn1)
  let sw0 = v(xvco.xcore.xband_g0)
  wrdata band{$code}.dat tank vout idd vtune tap dp dn gp gn vdd vgp vgn sp1 sn1 sw0
  destroy all
end
.endc
.end
