shuvik_tail block bench
* ============================================================================
* tail.sp    tail operating point, filter pole and output curve
* ============================================================================

* ---- supplies and sources ----------------------------------------------------
vsup1   vs1    0      {vdd}
rsup1   vs1    vdd1   1
vsup2   vs2    0      {vdd}
rsup2   vs2    vdd2   1

* 100 uA sunk out of each iref pin, AC drive for the filter transfer
iref1   iref1  0      dc 100u  ac 1u
iref2   iref2  0      dc 100u

ven     en_src 0      {vdd}
ren     en_src en     100

* ---- device under test -------------------------------------------------------
*       vdd   vss  iref   en  tap   vbn
x1      vdd1  0    iref1  en  tap1  vbn1  shuvik_tail
x2      vdd2  0    iref2  en  tap2  vbn2  shuvik_tail

* ---- loads -------------------------------------------------------------------
* x1 into a diode-connected replica of the pair, x2 into a swept tap source
vmeas   tap1   load1  0
xload1  load1  load1  0  0  sg13_lv_nmos  w=100u  l=0.13u  ng=50
xload2  load1  load1  0  0  sg13_lv_nmos  w=100u  l=0.13u  ng=50
vtap    tap2   0      0.5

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
.endc

.end
