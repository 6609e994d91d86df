shuvik_tail block bench
* ============================================================================
* tail.sp    tail bias, filter, output noise and FM sensitivity
* ============================================================================
* The tail copies and the whole VCO are never in one circuit. The .if on stage
* picks one and is read again at each reset, so the VCO transients do not carry
* the copies (they doubled the run time).
.param stage     = 0
.param band_code = 0
.param iref_vco  = 100u
.param seed_v    = 1

.include $ROOT/spice/shuvik_vco.spice
.include $ROOT/spice/shuvik_core.spice
.include $ROOT/spice/shuvik_xfmr.spice

.if (stage == 0)

* ---- supplies and sources ----------------------------------------------------
vsup1   vs1    0      {vdd}
rsup1   vs1    vdd1   1
vsup2   vs2    0      {vdd}
rsup2   vs2    vdd2   1
vsup3   vs3    0      {vdd}
rsup3   vs3    vdd3   1

* 100 uA sunk out of each iref pin, AC drive for the filter transfer
* iref3 is the .noise input. Without an AC value ngspice aborts the noise run
* with a convergence message.
iref1   iref1  0      dc 100u  ac 1u
iref2   iref2  0      dc 100u
iref3   iref3  0      dc 100u  ac 1u

ven     en_src 0      {vdd}
ren     en_src en     100

* ---- device under test -------------------------------------------------------
*       vdd   vss  iref   en  tap   vbn
x1      vdd1  0    iref1  en  tap1  vbn1  shuvik_tail
x2      vdd2  0    iref2  en  tap2  vbn2  shuvik_tail
x3      vdd3  0    iref3  en  tap3  vbn3  shuvik_tail

* ---- loads -------------------------------------------------------------------
* x1 and x3 into diode-connected replicas of the pair, x2 into a swept tap source
vmeas   tap1   load1  0
xload1  load1  load1  0  0  sg13_lv_nmos  w=100u  l=0.13u  ng=50
xload2  load1  load1  0  0  sg13_lv_nmos  w=100u  l=0.13u  ng=50
vtap    tap2   0      0.5

* The replica sets the tap level and 1 uF shorts load3 at 1 MHz, so .noise sees
* the short-circuit output current. hsense reads it without noise of its own.
vnoise  tap3   load3  0
xload3  load3  load3  0  0  sg13_lv_nmos  w=100u  l=0.13u  ng=50
xload4  load3  load3  0  0  sg13_lv_nmos  w=100u  l=0.13u  ng=50
cshort  load3  0      1u
hsense  isense 0      vnoise  1

.else

* ---- whole VCO ---------------------------------------------------------------
vsup    vsup   0      {vdd}
rsup    vsup   vdd    0.5
iref    iref   0      {iref_vco}
ven     en_src 0      {vdd}
ren     en_src en     100
vvt     vt_src 0      0.6
rvt     vt_src vt     1k
vb0     b0_src 0      {vdd*(band_code - 2*floor(band_code/2))}
vb1     b1_src 0      {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
vb2     b2_src 0      {vdd*floor(band_code/4)}
rb0     b0_src b0     1k
rb1     b1_src b1     1k
rb2     b2_src b2     1k

xvco    vdd  0  iref  en  vt  b0  b1  b2  outp  outn  shuvik_vco

cloadp  outp   0      15f
cloadn  outn   0      15f

* charge seed, about 1 mV differential
vseedp  seedp  0      pwl(0 0 0.1n 0 0.105n {seed_v})
vseedn  seedn  0      pwl(0 0 0.1n 0 0.105n {-seed_v})
cseedp  seedp  xvco.dp  1f
cseedn  seedn  xvco.dn  1f

.endif

* ---- analysis and measurements -----------------------------------------------
.control
op
let i_tail_ma = i(vmeas)*1e3
let v_tap_v   = v(tap1)
let i_bias_ma = -i(vsup1)*1e3 - i_tail_ma
let v_vbn_v   = v(vbn1)
let v_mirror_vds_v = v(vdd1) - v(x1.mirror_drain)
let v_cascode_bias_v = v(x1.cascode_bias)
print i_tail_ma v_tap_v i_bias_ma v_vbn_v v_mirror_vds_v v_cascode_bias_v

* filter pole, filtered gate over the diode node
ac dec 40 1k 10meg
let filter_gain = mag(v(x1.filtered)/v(iref1))
meas ac f_filter_hz when filter_gain=0.70711 fall=1
let f_filter_khz = f_filter_hz/1e3
print f_filter_khz

* tail current against tap
dc vtap 0.25 0.85 0.01
let i_tap = i(vtap)*1e3
meas dc i_tail_0v30_ma find i_tap at=0.30
meas dc i_tail_0v50_ma find i_tap at=0.50
meas dc i_tail_0v60_ma find i_tap at=0.60
meas dc i_tail_0v73_ma find i_tap at=0.73
meas dc i_tail_0v80_ma find i_tap at=0.80
print i_tail_0v30_ma i_tail_0v50_ma i_tail_0v60_ma i_tail_0v73_ma i_tail_0v80_ma

* output noise current at 1 MHz, with the largest contributors
noise v(isense) iref3 dec 1 1meg 1meg 1
setplot noise1
set noise_plot = $curplot
let i_noise_1mhz_pa_rthz       = onoise_spectrum*1e12
let i_noise_rppd_pa_rthz       = onoise_n.x3.xr1.nr1*1e12
let i_noise_mirror_pa_rthz     = onoise_n.x3.xm3.nsg13_lv_pmos*1e12
let i_noise_cascode_pa_rthz    = onoise_n.x3.xm4.nsg13_lv_pmos*1e12
let i_noise_bias_diode_pa_rthz = onoise_n.x3.xm14.nsg13_lv_pmos*1e12
print i_noise_1mhz_pa_rthz i_noise_rppd_pa_rthz i_noise_mirror_pa_rthz
print i_noise_cascode_pa_rthz i_noise_bias_diode_pa_rthz

* frequency against tail current, bands 0 and 7 at vtune 0.6 V
* Thirty rising crossings from 30 ns end before 39 ns at the lowest frequency.
alterparam stage = 1
foreach code 0 7
  foreach scale 95 105
    alterparam band_code = $code
    alterparam iref_vco = {$scale}u
    reset
    save v(outp) v(outn) v(iref) v(xvco.xcore.xtail.filtered)
    tran 2p 40n 0 5p
    let vout = v(outp) - v(outn)
    meas tran t_first when vout=0 rise=1 td=30n
    meas tran t_last  when vout=0 rise=31 td=30n
    let freq = 30/(t_last - t_first)
    let offset = abs(v(iref)[0] - v(xvco.xcore.xtail.filtered)[0])*1e6
    set run_{$code}_{$scale} = $curplot
  end
end

* signed, per ampere of tail current (0.1 x 3.4 mA between the runs)
let k_tail_band0_hz_per_a = ({$run_0_105}.freq - {$run_0_95}.freq)/0.34m
let k_tail_band7_hz_per_a = ({$run_7_105}.freq - {$run_7_95}.freq)/0.34m
let k_largest = abs(k_tail_band0_hz_per_a)
if abs(k_tail_band7_hz_per_a) > abs(k_tail_band0_hz_per_a)
  let k_largest = abs(k_tail_band7_hz_per_a)
end
let fm_tail_dbc = 10*log10((k_largest*{$noise_plot}.i_noise_1mhz_pa_rthz*1p)^2/(2*1meg^2))
let f_band0_ghz = ({$run_0_95}.freq + {$run_0_105}.freq)/2e9
let f_band7_ghz = ({$run_7_95}.freq + {$run_7_105}.freq)/2e9

* The frequency figures are printed only from settled operating points. A DC
* point that fell back to a transient one leaves the filter charging across R1.
let offsets = vector(4)
let offsets[0] = {$run_0_95}.offset
let offsets[1] = {$run_0_105}.offset
let offsets[2] = {$run_7_95}.offset
let offsets[3] = {$run_7_105}.offset
let vco_filter_offset_uv = vecmax(offsets)
print vco_filter_offset_uv
if vco_filter_offset_uv < 20000
  print f_band0_ghz f_band7_ghz k_tail_band0_hz_per_a k_tail_band7_hz_per_a fm_tail_dbc
else
  echo "ERROR: VCO operating point not settled, frequency figures not printed"
end
.endc

.end
