Shuvik startup: tank amplitude from enable
* ============================================================================
* startup.sp    start-up from enable with a calibrated 1 mV seed
* ============================================================================
* band and vtune come from the row. The first two runs hold en low: the first
* sizes the seed, the second shows that its first differential peak is 1.0 mV.
* The third raises en at t = 0 (50% at 25 ps) with the same seed.

.param en_on = 0
.param seed_v = 1

* ---- supplies and sources --------------------------------------------------
vsup   vsup   0      {vdd}
rsup   vsup   vdd    0.5
iref   iref   0      100u
ven    en_s   0      pwl(0 0 50p {vdd*en_on})
ren    en_s   en     100
vvt    vt_s   0      {vtune}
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
vseedp seedp  0      pwl(0 0 5p {seed_v})
vseedn seedn  0      pwl(0 0 5p {-seed_v})
cseedp seedp  xvco.dp  1f
cseedn seedn  xvco.dn  1f

* ---- analysis --------------------------------------------------------------
.save v(xvco.dp) v(xvco.dn)

.control
set wr_singlescale
set wr_vecnames

* seed sizing, en low
* A 5 ps charge step starts the ring at its first peak, so the largest value
* of this short run is that peak.
tran 1p 0.25n 0 1p
let tank = v(xvco.dp) - v(xvco.dn)
let scale = 1m / vecmax(abs(tank))
alterparam seed_v = $&scale
destroy all
reset

* seed check, en low
* As short as the sizing run, since the post reads only the first peak.
tran 1p 0.25n 0 1p
rusage time traniter tranpoints accept rejected
let tank = v(xvco.dp) - v(xvco.dn)
wrdata seed.dat tank
destroy all

* start-up, en rising
* Keep the 30 ns. The amplitude still grows by up to 0.5% per 2.5 ns at 20 ns,
* so final is the mean of whatever 5 ns end the run, and a run that ends at
* 22 ns once settled reads 5 of the 32 row cases a cycle early.
alterparam en_on = 1
reset
tran 2p 30n 0 5p
rusage time traniter tranpoints accept rejected
let tank = v(xvco.dp) - v(xvco.dn)
wrdata start.dat tank
.endc
.end
