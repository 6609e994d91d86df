shuvik_tail enable step
* ============================================================================
* tail_enable.sp    tail current 20 ns after enable against a held tail
* ============================================================================

* ---- supplies and sources ----------------------------------------------------
vsup1   vs1    0      {vdd}
rsup1   vs1    vdd1   1
vsup2   vs2    0      {vdd}
rsup2   vs2    vdd2   1

iref1   iref1  0      100u
iref2   iref2  0      100u

* en1 is low through the operating point and rises at t = 0, en2 stays high
ven1    en_src1  0    pulse(0 {vdd} 0 50p 50p 1u 2u)
ren1    en_src1  en1  100
ven2    en_src2  0    {vdd}
ren2    en_src2  en2  100

* ---- device under test -------------------------------------------------------
*       vdd   vss  iref   en   tap   vbn
x1      vdd1  0    iref1  en1  tap1  vbn1  shuvik_tail
x2      vdd2  0    iref2  en2  tap2  vbn2  shuvik_tail

* ---- loads -------------------------------------------------------------------
* diode-connected replicas of the pair
vmeas1  tap1   load1  0
xload11 load1  load1  0  0  sg13_lv_nmos  w=100u  l=0.13u  ng=50
xload12 load1  load1  0  0  sg13_lv_nmos  w=100u  l=0.13u  ng=50
vmeas2  tap2   load2  0
xload21 load2  load2  0  0  sg13_lv_nmos  w=100u  l=0.13u  ng=50
xload22 load2  load2  0  0  sg13_lv_nmos  w=100u  l=0.13u  ng=50

* ---- analysis and measurements -----------------------------------------------
.control
save i(vmeas1) i(vmeas2) v(vs1) v(en1) v(iref1) v(x1.filtered) v(x1.cascode_gate) v(x2.cascode_gate)
tran 5p 40n

* The figure is printed only from a settled en-low operating point. A DC point that fell back to a
* transient one leaves the 2 us filter charging across R1. Mirror gate leakage alone leaves 35 to 200 uV.
let filter_offset_uv = abs(v(iref1)[0] - v(x1.filtered)[0])*1e6
print filter_offset_uv
let i_tap_disabled_na = i(vmeas1)[0]*1e9
print i_tap_disabled_na

meas tran i_enabled  find i(vmeas1) at=20n
meas tran i_held     find i(vmeas2) at=20n
let tail_step_pct = abs(i_enabled - i_held)/i_held*100
let i_tail_20ns_ma = i_enabled*1e3
let i_held_ma = i_held*1e3

let cascode_error = abs(v(x1.cascode_gate) - v(x2.cascode_gate))
let en_half = v(vs1)[0]/2
meas tran t_en_half    when v(en1)=$&en_half rise=1
meas tran t_cascode_in when cascode_error=0.01 fall=last
let t_cascode_ns = (t_cascode_in - t_en_half)*1e9

if filter_offset_uv < 1000
  print tail_step_pct t_cascode_ns i_tail_20ns_ma i_held_ma
else
  echo "ERROR: en-low operating point not settled, tail_step_pct not printed"
end
.endc

.end
