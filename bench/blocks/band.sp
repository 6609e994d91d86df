shuvik_band block bench
* ============================================================================
* band.sp    band array capacitance, Q and switch-node swing
* ============================================================================

* ---- supplies and sources ----------------------------------------------------
* One copy of the array per band code, so a single .ac covers codes 0 to 7.
* Bits are static CMOS levels through 1 kohm (gate inputs, no DC current).
vhigh   bit_high  0  {vdd}
vlow    bit_low   0  0
rhigh   bit_high  bh 1k
rlow    bit_low   bl 1k

vsup0   vs0  0  {vdd}
vsup1   vs1  0  {vdd}
vsup2   vs2  0  {vdd}
vsup3   vs3  0  {vdd}
vsup4   vs4  0  {vdd}
vsup5   vs5  0  {vdd}
vsup6   vs6  0  {vdd}
vsup7   vs7  0  {vdd}
rsup0   vs0  vdd0  1
rsup1   vs1  vdd1  1
rsup2   vs2  vdd2  1
rsup3   vs3  vdd3  1
rsup4   vs4  vdd4  1
rsup5   vs5  vdd5  1
rsup6   vs6  vdd6  1
rsup7   vs7  vdd7  1

* tank drive, antiphase
vp0  tp0  0  dc 0.55  ac 0.5      sin(0.55  0.45 4g)
vn0  tn0  0  dc 0.55  ac 0.5 180  sin(0.55 -0.45 4g)
vp1  tp1  0  dc 0.55  ac 0.5      sin(0.55  0.45 4g)
vn1  tn1  0  dc 0.55  ac 0.5 180  sin(0.55 -0.45 4g)
vp2  tp2  0  dc 0.55  ac 0.5      sin(0.55  0.45 4g)
vn2  tn2  0  dc 0.55  ac 0.5 180  sin(0.55 -0.45 4g)
vp3  tp3  0  dc 0.55  ac 0.5      sin(0.55  0.45 4g)
vn3  tn3  0  dc 0.55  ac 0.5 180  sin(0.55 -0.45 4g)
vp4  tp4  0  dc 0.55  ac 0.5      sin(0.55  0.45 4g)
vn4  tn4  0  dc 0.55  ac 0.5 180  sin(0.55 -0.45 4g)
vp5  tp5  0  dc 0.55  ac 0.5      sin(0.55  0.45 4g)
vn5  tn5  0  dc 0.55  ac 0.5 180  sin(0.55 -0.45 4g)
vp6  tp6  0  dc 0.55  ac 0.5      sin(0.55  0.45 4g)
vn6  tn6  0  dc 0.55  ac 0.5 180  sin(0.55 -0.45 4g)
vp7  tp7  0  dc 0.55  ac 0.5      sin(0.55  0.45 4g)
vn7  tn7  0  dc 0.55  ac 0.5 180  sin(0.55 -0.45 4g)
rp0  tp0  dp0  1
rn0  tn0  dn0  1
rp1  tp1  dp1  1
rn1  tn1  dn1  1
rp2  tp2  dp2  1
rn2  tn2  dn2  1
rp3  tp3  dp3  1
rn3  tn3  dn3  1
rp4  tp4  dp4  1
rn4  tn4  dn4  1
rp5  tp5  dp5  1
rn5  tn5  dn5  1
rp6  tp6  dp6  1
rn6  tn6  dn6  1
rp7  tp7  dp7  1
rn7  tn7  dn7  1

* vbn as the tail's diode gives it, about 2 kohm
vvbn vbn_s  0  0.56
rvbn vbn_s  vbn  2k

* ---- device under test -------------------------------------------------------
*       dp   dn   b0  b1  b2  vdd   vss  vbn
x0      dp0  dn0  bl  bl  bl  vdd0  0    vbn    shuvik_band
x1      dp1  dn1  bh  bl  bl  vdd1  0    vbn    shuvik_band
x2      dp2  dn2  bl  bh  bl  vdd2  0    vbn    shuvik_band
x3      dp3  dn3  bh  bh  bl  vdd3  0    vbn    shuvik_band
x4      dp4  dn4  bl  bl  bh  vdd4  0    vbn    shuvik_band
x5      dp5  dn5  bh  bl  bh  vdd5  0    vbn    shuvik_band
x6      dp6  dn6  bl  bh  bh  vdd6  0    vbn    shuvik_band
x7      dp7  dn7  bh  bh  bh  vdd7  0    vbn    shuvik_band

* ---- analysis and measurements -----------------------------------------------
.control
save i(vsup0) i(vsup7) v(x0.sp1) v(x7.sp1)
op
let i_vdd_code0_ua  = -i(vsup0)*1e6
let i_vdd_code7_na  = -i(vsup7)*1e9
let v_switch_off_v  = v(x0.sp1)
let v_switch_on_mv  = v(x7.sp1)*1e3
print i_vdd_code0_ua i_vdd_code7_na v_switch_off_v v_switch_on_mv

* differential admittance, (Ip - In)/2 over (Vp - Vn)
delete all
save i(vp0) i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) i(vp6) i(vp7)
+ i(vn0) i(vn1) i(vn2) i(vn3) i(vn4) i(vn5) i(vn6) i(vn7)
+ v(dp0) v(dp1) v(dp2) v(dp3) v(dp4) v(dp5) v(dp6) v(dp7)
+ v(dn0) v(dn1) v(dn2) v(dn3) v(dn4) v(dn5) v(dn6) v(dn7)

* capacitance and Q at 4.3 GHz
ac lin 1 4.3g 4.3g
let omega = 2*pi*real(frequency)
let c_code = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let y{$k} = (i(vn{$k}) - i(vp{$k}))/2/(v(dp{$k}) - v(dn{$k}))
  let c_code{$k}_ff = imag(y{$k})/omega*1e15
  let c_code[$k] = c_code{$k}_ff
  print c_code{$k}_ff
end
let steps = c_code[1,7] - c_code[0,6]
let step_min_ff = vecmin(steps)
let step_max_ff = vecmax(steps)
let q_code7_43ghz = imag(y7)/real(y7)
let q_code0_43ghz = imag(y0)/real(y0)
print step_min_ff step_max_ff q_code7_43ghz q_code0_43ghz

* Q at the band ends, every bit on
ac lin 1 3.55g 3.55g
let y7 = (i(vn7) - i(vp7))/2/(v(dp7) - v(dn7))
let q_code7_355ghz = imag(y7)/real(y7)
print q_code7_355ghz
ac lin 1 4.5g 4.5g
let y7 = (i(vn7) - i(vp7))/2/(v(dp7) - v(dn7))
let q_code7_45ghz = imag(y7)/real(y7)
print q_code7_45ghz

* switch-node swing, codes 0 and 7
delete all
save v(x0.g0) v(x0.g1) v(x0.g2)
+ v(x0.sp1) v(x0.sp2) v(x0.sp3) v(x0.sp4) v(x0.sp5) v(x0.sp6) v(x0.sp7)
+ v(x0.sn1) v(x0.sn2) v(x0.sn3) v(x0.sn4) v(x0.sn5) v(x0.sn6) v(x0.sn7)
+ v(x7.sp1) v(x7.sp2) v(x7.sp3) v(x7.sp4) v(x7.sp5) v(x7.sp6) v(x7.sp7)
+ v(x7.sn1) v(x7.sn2) v(x7.sn3) v(x7.sn4) v(x7.sn5) v(x7.sn6) v(x7.sn7)
tran 2p 5n 0 2p
foreach code 0 7
  let lowest = 10
  let highest = -10
  foreach unit 1 2 3 4 5 6 7
    foreach side sp sn
      let low = vecmin(v(x{$code}.{$side}{$unit}))
      let high = vecmax(v(x{$code}.{$side}{$unit}))
      if low < lowest
        let lowest = low
      end
      if high > highest
        let highest = high
      end
    end
  end
  let v_switch_min_code{$code}_v = lowest
  let v_switch_max_code{$code}_v = highest
  print v_switch_min_code{$code}_v v_switch_max_code{$code}_v
end
let v_switch_min_v = v_switch_min_code0_v
if v_switch_min_code7_v < v_switch_min_v
  let v_switch_min_v = v_switch_min_code7_v
end
print v_switch_min_v

* off-switch gate-to-drain peak
let v_gd_max_v = -10
foreach unit 1 2 3 4 5 6 7
  let bit = 2
  if $unit < 4
    let bit = 1
  end
  if $unit < 2
    let bit = 0
  end
  foreach side sp sn
    let stress = vecmax(v(x0.{$side}{$unit}) - v(x0.g{$&bit}))
    if stress > v_gd_max_v
      let v_gd_max_v = stress
    end
  end
end
print v_gd_max_v
.endc

.end
