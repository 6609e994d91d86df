shuvik_tail enable step
* ============================================================================
* tail_enable.sp    core tail current across enable, held copy alongside
* ============================================================================
* The tail is driven through shuvik_core's ports, because the drawn core's
* extracted netlist has no shuvik_tail subcircuit.

* ---- supplies and sources ----------------------------------------------------
vsup1   vs1    0      {vdd}
rsup1   vs1    vdd1   1
vsup2   vs2    0      {vdd}
rsup2   vs2    vdd2   1

iref1   iref1  0      100u
iref2   iref2  0      100u

* en1 is low through the operating point and rises at 5 ns, en2 stays high
ven1    en_src1  0    pulse(0 {vdd} 5n 50p 50p 1u 2u)
ren1    en_src1  en1  100
ven2    en_src2  0    {vdd}
ren2    en_src2  en2  100

* band 0, vtune 0.6 V
vvt     vt_src   0    0.6
rvt1    vt_src   vt1  1k
rvt2    vt_src   vt2  1k
vband   b_src    0    0
rb01    b_src    b01  1k
rb11    b_src    b11  1k
rb21    b_src    b21  1k
rb02    b_src    b02  1k
rb12    b_src    b12  1k
rb22    b_src    b22  1k

* ---- device under test -------------------------------------------------------
* Inner nets carry the flat names of the extracted core (xtail_filtered).
* dp, dn, gp and gn meet at load, so the pair is the tail's diode load.
.include $ROOT/spice/shuvik_core.spice
*       vdd   vss  iref   en   vtune  b0   b1   b2   dp     dn     gp     gn     tap   vbn
x1      vdd1  0    iref1  en1  vt1    b01  b11  b21  load1  load1  load1  load1  tap1  vbn1  shuvik_core
x2      vdd2  0    iref2  en2  vt2    b02  b12  b22  load2  load2  load2  load2  tap2  vbn2  shuvik_core

* ---- ammeters ----------------------------------------------------------------
vmeas1  tap1   load1  0
vmeas2  tap2   load2  0

* ---- analysis and measurements -----------------------------------------------
.control
save i(vmeas1) i(vmeas2) i(vsup1) v(vs1) v(en1) v(iref1) v(x1.xtail_filtered)
+ v(x1.xtail_cascode_gate) v(x2.xtail_cascode_gate)
tran 5p 45n
rusage time traniter tranpoints accept rejected

* The figures are printed only from a settled en-low operating point. A DC point
* that fell back to a transient one leaves the 4 us filter charging across R1.
* Gate leakage of the long mirror alone leaves 1 to 7 mV.
let filter_offset_uv = abs(v(iref1)[0] - v(x1.xtail_filtered)[0])*1e6
print filter_offset_uv
let i_tap_disabled_na = i(vmeas1)[0]*1e9
print i_tap_disabled_na

* standby supply current, en low before the edge
* en1 rises at 5 ns so that this is read from the transient, not from .op.
* It is the core's own standby current, because the buffer is outside shuvik_core.
let idd = -i(vsup1)
meas tran idd_standby avg idd from=1n to=4.5n
let idd_standby_ma = idd_standby*1e3

let en_half = v(vs1)[0]/2
meas tran t_en_half when v(en1)=$&en_half rise=1
let t_sample = t_en_half + 20n
meas tran i_enabled  find i(vmeas1) at=$&t_sample
meas tran i_held     find i(vmeas2) at=$&t_sample
let tail_step_pct = abs(i_enabled - i_held)/i_held*100
let i_tail_20ns_ma = i_enabled*1e3
let i_held_ma = i_held*1e3

let cascode_error = abs(v(x1.xtail_cascode_gate) - v(x2.xtail_cascode_gate))
meas tran t_cascode_in when cascode_error=0.01 fall=last
let t_cascode_ns = (t_cascode_in - t_en_half)*1e9

if filter_offset_uv < 20000
  print tail_step_pct t_cascode_ns i_tail_20ns_ma i_held_ma idd_standby_ma
else
  echo "ERROR: en-low operating point not settled, tail_step_pct not printed"
end
.endc

.end
