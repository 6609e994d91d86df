Shuvik power-down: standby current with iref at 0 and restart
* ============================================================================
* powerdown.sp    macro current with iref removed, tail restart on return
* ============================================================================
* The core is driven through its ports with the pair as the tail's diode load,
* as in tail_enable, so that no oscillation slows the microsecond run. en is
* high and every band bit low, which leaves each bit's off-bias divider on.

.param t_return = 2u

* ---- supplies and sources ----------------------------------------------------
vsup    vsup   0      {vdd}
rsup    vsup   vdd    0.5
iref    iref   0      pwl(0 0 {t_return} 0 {t_return + 1n} 100u)
ven     en_s   0      {vdd}
ren     en_s   en     100
vvt     vt_s   0      0.6
rvt     vt_s   vt     1k
vband   b_s    0      0
rb0     b_s    b0     1k
rb1     b_s    b1     1k
rb2     b_s    b2     1k

* ---- device under test -------------------------------------------------------
.include $ROOT/spice/shuvik_core.spice
*       vdd  vss  iref  en  vtune  b0  b1  b2  dp    dn    gp    gn    tap  vbn
xcore   vdd  0    iref  en  vt     b0  b1  b2  load  load  load  load  tap  vbn  shuvik_core
xbuf    vdd  0    load  load  outp  outn  vbn  en                          shuvik_buf

* ---- loads and ammeter -------------------------------------------------------
cloadp  outp   0      15f
cloadn  outn   0      15f
vmeas   tap    load   0

* ---- analysis and measurements -----------------------------------------------
.control
save i(vsup) i(vmeas) v(iref)
tran 1n 160u 0 50n
rusage time traniter tranpoints accept rejected

* standby, read from the transient before iref returns
let idd = -i(vsup)
meas tran idd_off avg idd from=0.5u to=1.9u
let idd_off_ua = idd_off*1e6
meas tran tail_off avg i(vmeas) from=0.5u to=1.9u
let tail_off_na = tail_off*1e9

* restart: last time the tail is outside 2% of its final current
meas tran tail_final avg i(vmeas) from=155u to=160u
meas tran tail_earlier avg i(vmeas) from=145u to=150u
let drift_pct = abs(tail_final - tail_earlier)/tail_final*100
let tail_error = abs(i(vmeas) - tail_final)/tail_final
meas tran t_in when tail_error=0.02 fall=last
let t_restart_us = (t_in - 2u)*1e6
let tail_final_ma = tail_final*1e3
meas tran idd_on avg idd from=155u to=160u
let idd_on_ma = idd_on*1e3

* The restart time is printed only when the end of the run has settled.
if drift_pct < 0.2
  print idd_off_ua tail_off_na t_restart_us tail_final_ma idd_on_ma drift_pct
else
  print idd_off_ua tail_off_na drift_pct
  echo "ERROR: tail still moving at the end of the run, t_restart_us not printed"
end
.endc

.end
