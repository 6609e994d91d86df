shuvik_buf block bench
* ============================================================================
* buf.sp    buffer swing at 4.5 GHz, supply current and input capacitance
* ============================================================================

* ---- supplies and sources ----------------------------------------------------
vsup     vs      0       {vdd}
rsup     vs      vdd     1
vsupb    vsb     0       {vdd}
rsupb    vsb     vddb    1

iref     iref    0       100u
ven      en_src  0       {vdd}
ren      en_src  en      100

* tank drive, 0.35 V per side around 0.55 V, antiphase
vinp     tp      0       dc 0.55  ac 1      sin(0.55  0.35 4.5g)
vinn     tn      0       dc 0.55  ac 1 180  sin(0.55 -0.35 4.5g)
rinp     tp      inp     100
rinn     tn      inn     100

* ---- device under test -------------------------------------------------------
* the tail leaf supplies vbn, its tap into a replica of the pair
*       vdd   vss  iref  en  tap   vbn
xtail   vdd   0    iref  en  tap   vbn   shuvik_tail
xload1  tap   tap  0  0  sg13_lv_nmos  w=100u  l=0.13u  ng=50
xload2  tap   tap  0  0  sg13_lv_nmos  w=100u  l=0.13u  ng=50

*       vdd   vss  inp  inn  outp  outn  vbn  en
x1      vddb  0    inp  inn  outp  outn  vbn  en  shuvik_buf

* ---- loads -------------------------------------------------------------------
cloadp   outp    0       15f
cloadn   outn    0       15f

* ---- analysis and measurements -----------------------------------------------
.control
* input capacitance per side at 4.5 GHz, antiphase drive
ac lin 1 4.5g 4.5g
let c_in_ff = imag(-i(vinp)/v(inp))/(2*pi*4.5e9)*1e15
print c_in_ff

* The coupling time constant is about 1.2 ns, so the window starts after 8 ns.
save v(outp) v(outn) i(vsupb) v(x1.gate_p) v(x1.tail)
tran 1p 12n 0 1p
let vout = v(outp) - v(outn)
let period = 1/4.5e9
let cycles = 18
let t_start = 12n - cycles*period
meas tran i_buf_avg avg i(vsupb) from=$&t_start to=12n
let i_buf_ma = -i_buf_avg*1e3

let amplitude = vector(cycles)
let k = 0
while k < cycles
  let t_from = t_start + k*period
  let t_to = t_from + period
  meas tran cycle_high max vout from=$&t_from to=$&t_to
  meas tran cycle_low min vout from=$&t_from to=$&t_to
  let amplitude[k] = (cycle_high - cycle_low)/2
  let k = k + 1
end
let vout_pk_diff_mv = vecmin(amplitude)*1e3
let vout_pk_diff_max_mv = vecmax(amplitude)*1e3
print vout_pk_diff_mv vout_pk_diff_max_mv i_buf_ma

* pair device peaks, M2 (gate_p, drain outn)
let v_gs_max_v = vecmax(v(x1.gate_p) - v(x1.tail))
let v_gd_max_v = vecmax(v(x1.gate_p) - v(outn))
let v_gate_max_v = vecmax(v(x1.gate_p))
print v_gs_max_v v_gd_max_v v_gate_max_v
.endc

.end
