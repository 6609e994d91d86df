shuvik_div divide-by-16 behind the buffer
* ============================================================================
* div.sp    divider ratio, output edges, current and input load
* ============================================================================

.csparam vdd_v = {vdd}

* ---- supplies and sources ----------------------------------------------------
vsup     vs      0       {vdd}
rsup     vs      vdd     0.5
vsupd    vsd     0       {vdd}
rsupd    vsd     vddd    0.5

iref     iref    0       100u
* en rises at 0.1 ns and falls at 31 ns, after the low band's window
ven      en_src  0       pulse(0 {vdd} 0.1n 50p 50p 30.85n 100n)
ren      en_src  en      100

vinp     tp      0       dc 0.55  ac 1      sin(0.55  0.35 4.8g)
vinn     tn      0       dc 0.55  ac 1 180  sin(0.55 -0.35 4.8g)
rinp     tp      inp     100
rinn     tn      inn     100

* ---- device under test -------------------------------------------------------
.include $ROOT/build/xschem/shuvik_tail.spice
*       vdd   vss  iref  en  tap   vbn
xtail   vdd   0    iref  en  tap   vbn   shuvik_tail
xload1  tap   tap  0  0  sg13_lv_nmos  w=100u  l=0.13u  ng=50
xload2  tap   tap  0  0  sg13_lv_nmos  w=100u  l=0.13u  ng=50

*       vdd   vss  inp  inn  outp  outn  vbn  en
xbuf    vdd   0    inp  inn  outp  outn  vbn  en  shuvik_buf

vcinp    outp    divp    0
vcinn    outn    divn    0
*       vdd   vss  inp   inn   en  divout
xdiv    vddd  0    divp  divn  en  divout  shuvik_div

* ---- loads -------------------------------------------------------------------
cloadp   outp    0       15f
cloadn   outn    0       15f
cout     divout  0       20f

* ---- analysis and measurements -----------------------------------------------
.control
set supply = $&vdd_v

* input capacitance per side at 4.5 GHz, with en held high for the operating point
alter @ven[pulse] = [ $supply $supply 0 50p 50p 1u 2u ]
ac lin 1 4.5g 4.5g
let div_cin_ff = imag(i(vcinp)/v(divp))/(2*pi*4.5e9)*1e15
let div_cin_n_ff = imag(i(vcinn)/v(divn))/(2*pi*4.5e9)*1e15
print div_cin_ff div_cin_n_ff

alter @ven[pulse] = [ 0 $supply 0.1n 50p 50p 30.85n 100n ]

* every divider node, for the peak terminal voltage
set nodes = ( divp divn en divout xdiv.en_n xdiv.ref_top xdiv.nbias
+ xdiv.q1n xdiv.q1p xdiv.q2n xdiv.q2p xdiv.q3n xdiv.q3p xdiv.q4n xdiv.q4p
+ xdiv.track1 xdiv.hold1 xdiv.tail1 xdiv.track2 xdiv.hold2 xdiv.tail2
+ xdiv.track3 xdiv.hold3 xdiv.tail3 xdiv.track4 xdiv.hold4 xdiv.tail4
+ xdiv.mir xdiv.conv xdiv.conv_tail xdiv.ck1 xdiv.ck2 xdiv.ck3
+ xdiv.sa1 xdiv.a1 xdiv.b1 xdiv.sb1 xdiv.sq1 xdiv.sa2 xdiv.a2 xdiv.b2 xdiv.sb2 xdiv.sq2 )

foreach f_in 4.8e9 3.3e9
  if $f_in > 4e9
    set band = high
    set t_stop = 24n
  else
    set band = low
    set t_stop = 34n
  end
  alter @vinp[sin] = [ 0.55  0.35 $f_in ]
  alter @vinn[sin] = [ 0.55 -0.35 $f_in ]
  save v(outp) v(outn) v(divout) i(vsupd) $nodes
  tran 2p $t_stop 0 2p
  rusage time

  * Every body sits on a rail, so each node is taken against the opposite rail. Drain to
  * source between two inner nodes is not covered.
  let vpeak = 0
  foreach node $nodes
    let v_node_high = vecmax(v($node))
    let v_node_low = $supply - vecmin(v($node))
    if v_node_high > vpeak
      let vpeak = v_node_high
    end
    if v_node_low > vpeak
      let vpeak = v_node_low
    end
  end

  * The buffer's swing is still growing 5.5 ns after en at ss_hot, so the window starts at 8 ns.
  let t_settle = 8n
  let v_half = $supply/2
  let v_low = 0.1*$supply
  let v_high = 0.9*$supply
  let crossings = 9
  let edges = 8

  * output crossings at half the supply, either direction
  let t_cross = vector(crossings)
  let k = 0
  while k < crossings
    let n = k + 1
    meas tran t_k when v(divout)=v_half cross=$&n td=$&t_settle
    let t_cross[k] = t_k
    let k = k + 1
  end
  let t_first = t_cross[0]
  let t_last = t_cross[edges]

  * input period from the buffer's differential output over the same window
  let v_in = v(outp) - v(outn)
  meas tran t_in_first when v_in=0 rise=1 td=$&t_first
  meas tran t_in_count when v_in=0 rise=33 td=$&t_first
  let period_in = (t_in_count - t_in_first)/32

  let ratio = vector(edges/2)
  let k = 0
  while k < edges/2
    let ratio[k] = (t_cross[2*k + 2] - t_cross[2*k])/period_in
    let k = k + 1
  end
  let ratio_mean = mean(ratio)
  let ratio_min = vecmin(ratio)
  let ratio_max = vecmax(ratio)

  * 10-90% edges around each crossing
  let rise = vector(edges/2)
  let fall = vector(edges/2)
  let k = 0
  let n_rise = 0
  let n_fall = 0
  while k < edges
    let t_from = t_cross[k] - 200p
    meas tran t_10 when v(divout)=v_low cross=1 td=$&t_from
    meas tran t_90 when v(divout)=v_high cross=1 td=$&t_from
    if t_90 > t_10
      let rise[n_rise] = (t_90 - t_10)*1e12
      let n_rise = n_rise + 1
    else
      let fall[n_fall] = (t_10 - t_90)*1e12
      let n_fall = n_fall + 1
    end
    let k = k + 1
  end

  meas tran idd_avg avg i(vsupd) from=$&t_first to=$&t_last
  let idd_ma = -idd_avg*1e3
end

* leakage with en low, 2 ns after its fall
meas tran idd_off avg i(vsupd) from=33n to=34n
let div_idd_off_ua = -idd_off*1e6

* ---- figures ------------------------------------------------------------------
let div_ratio_high = tran1.ratio_mean
let div_ratio_high_min = tran1.ratio_min
let div_ratio_high_max = tran1.ratio_max
let div_ratio_low = tran2.ratio_mean
let div_ratio_low_min = tran2.ratio_min
let div_ratio_low_max = tran2.ratio_max
print div_ratio_high div_ratio_high_min div_ratio_high_max
print div_ratio_low div_ratio_low_min div_ratio_low_max

let rise_all = vector(8)
let fall_all = vector(8)
let k = 0
while k < 4
  let rise_all[k] = tran1.rise[k]
  let rise_all[k + 4] = tran2.rise[k]
  let fall_all[k] = tran1.fall[k]
  let fall_all[k + 4] = tran2.fall[k]
  let k = k + 1
end
let div_rise_ps_min = vecmin(rise_all)
let div_rise_ps_max = vecmax(rise_all)
let div_fall_ps_min = vecmin(fall_all)
let div_fall_ps_max = vecmax(fall_all)
print div_rise_ps_min div_rise_ps_max div_fall_ps_min div_fall_ps_max

let div_vpeak_v = tran1.vpeak
if tran2.vpeak > div_vpeak_v
  let div_vpeak_v = tran2.vpeak
end
print div_vpeak_v

let div_idd_ma = tran1.idd_ma
let div_idd_low_ma = tran2.idd_ma
print div_idd_ma div_idd_low_ma div_idd_off_ua
.endc

.end
