shuvik_varactor block bench
* ============================================================================
* varactor.sp    varactor pair C-V, Q, bias settling, oxide stress
* ============================================================================

.param swing = 0
.param kick  = 0

* ---- supplies and sources --------------------------------------------------
vsupply  supply   0       {vdd}
rsupply  supply   vdd     1
vground  ground   0       0
rground  ground   vss     1

vtsrc    tunesrc  0       dc 1.0
rtune    tunesrc  vtune   1k
vb2      b2src    0       {vdd}
rb2      b2src    b2      1k

* tank drive: DC with ac, 4 GHz sine, 10 mV step, 1 ohm source
vdpdc    dp1      0       dc 0.55 ac 0.5
vdpsin   dp2      dp1     sin(0 {swing} 4g 0 0 0)
vdpkick  dp3      dp2     pwl(0 0 100p 0 150p {kick})
rdp      dp3      dp      1

vdndc    dn1      0       dc 0.55 ac 0.5 180
vdnsin   dn2      dn1     sin(0 {swing} 4g 0 0 180)
vdnkick  dn3      dn2     pwl(0 0 100p 0 150p {-kick})
rdn      dn3      dn      1

* ---- device under test -----------------------------------------------------
x1       dp dn vtune vdd vss b2  shuvik_varactor

* ---- analysis and measurements ---------------------------------------------
.control
set noaskquit

* Sweep vectors are made before the first analysis so that they sit in the
* const plot, where every later analysis can still reach them.
let omega      = 2*pi*4e9
let points     = 17
let vts        = vector(points)*0.05 + 0.2
let cdiff      = vector(points)*0
let qdiff      = vector(points)*0
let rdiff      = vector(points)*0
let k          = 0
let half       = 0
let monotonic  = 1
let midpoint_v = -1

* ---- operating point, vtune 1.0 V ----
op
let i_vtune_na = 1e9*abs(v(tunesrc) - v(vtune))/1e3
echo "i_vtune_na = $&i_vtune_na"

* ---- C-V and Q at 4 GHz, vtune 0.2 to 1.0 V in 50 mV steps ----
let k = 0
while k < points
  alter vtsrc dc = vts[k]
  ac lin 1 4g 4g
  let ydiff    = -i(vdpdc)/(v(dp) - v(dn))
  let cdiff[k] = 1e15*imag(ydiff)/omega
  let qdiff[k] = imag(ydiff)/real(ydiff)
  let rdiff[k] = 1e-3/real(ydiff)
  let k = k + 1
end

let c_diff_vt02_ff   = cdiff[0]
let c_diff_vt03_ff   = cdiff[2]
let c_diff_vt04_ff   = cdiff[4]
let c_diff_vt05_ff   = cdiff[6]
let c_diff_vt06_ff   = cdiff[8]
let c_diff_vt07_ff   = cdiff[10]
let c_diff_vt08_ff   = cdiff[12]
let c_diff_vt09_ff   = cdiff[14]
let c_diff_vt10_ff   = cdiff[16]
let range_ff         = cdiff[16] - cdiff[0]
let c_min_ff         = vecmin(cdiff)
let q_4ghz_min       = vecmin(qdiff)
let q_4ghz_vt10      = qdiff[16]
let r_loss_diff_kohm = vecmin(rdiff)

* rising steps and half-way crossing
let half = (cdiff[0] + cdiff[16])/2
let k = 0
while k < points - 1
  if cdiff[k+1] <= cdiff[k]
    let monotonic = 0
  end
  if cdiff[k] < half
    if cdiff[k+1] >= half
      let midpoint_v = vts[k] + (vts[k+1] - vts[k])*(half - cdiff[k])/(cdiff[k+1] - cdiff[k])
    end
  end
  let k = k + 1
end
if midpoint_v < 0
  echo "error: the C-V curve never crosses half-way"
  quit 1
end

echo "c_diff_vt02_ff = $&c_diff_vt02_ff"
echo "c_diff_vt03_ff = $&c_diff_vt03_ff"
echo "c_diff_vt04_ff = $&c_diff_vt04_ff"
echo "c_diff_vt05_ff = $&c_diff_vt05_ff"
echo "c_diff_vt06_ff = $&c_diff_vt06_ff"
echo "c_diff_vt07_ff = $&c_diff_vt07_ff"
echo "c_diff_vt08_ff = $&c_diff_vt08_ff"
echo "c_diff_vt09_ff = $&c_diff_vt09_ff"
echo "c_diff_vt10_ff = $&c_diff_vt10_ff"
echo "range_ff = $&range_ff"
echo "c_min_ff = $&c_min_ff"
echo "midpoint_v = $&midpoint_v"
echo "monotonic = $&monotonic"
echo "q_4ghz_min = $&q_4ghz_min"
echo "q_4ghz_vt10 = $&q_4ghz_vt10"
echo "r_loss_diff_kohm = $&r_loss_diff_kohm"

* ---- gate time constant, 10 mV differential step at vtune 1.0 V ----
* The area under the gate kick over its peak is tau for a single-pole decay.
* .meas is avoided here because its result lines would print beside the figures.
alterparam kick = 0.01
reset
alter vtsrc dc = 1.0
tran 10p 25n
let gate_kick = v(x1.gp)
let gate_peak = vecmax(gate_kick)
if gate_peak < 1e-3
  echo "error: the step did not reach the gate"
  quit 1
end
let gate_area   = integ(gate_kick)
let tau_gate_ns = 1e9*gate_area[length(gate_area) - 1]/gate_peak
echo "tau_gate_ns = $&tau_gate_ns"

* ---- oxide stress, 0.45 V per side at 4 GHz, vtune 1.0 V ----
* The window opens after about five gate time constants.
alterparam kick  = 0
alterparam swing = 0.45
reset
alter vtsrc dc = 1.0
tran 2p 20n 0 2p
let inside    = time ge 15e-9
let outside   = 10*(1 - inside)
let channel_p = vecmax(abs(v(vtune) - v(x1.gp))*inside)
let channel_n = vecmax(abs(v(vtune) - v(x1.gn))*inside)
let well_p    = vecmax(abs(v(vdd) - v(x1.gp))*inside)
let well_n    = vecmax(abs(v(vdd) - v(x1.gn))*inside)
let gate_pp   = vecmax(v(x1.gp)*inside - outside) - vecmin(v(x1.gp)*inside + outside)
let drain_pp  = vecmax(v(dp)*inside - outside) - vecmin(v(dp)*inside + outside)
if drain_pp < 0.8
  echo "error: the tank swing did not reach dp"
  quit 1
end
let v_gate_channel_peak_v = (channel_p + channel_n + abs(channel_p - channel_n))/2
let v_gate_well_peak_v    = (well_p + well_n + abs(well_p - well_n))/2
let coupling_ratio        = gate_pp/drain_pp
echo "v_gate_channel_peak_v = $&v_gate_channel_peak_v"
echo "v_gate_well_peak_v = $&v_gate_well_peak_v"
echo "coupling_ratio = $&coupling_ratio"
.endc

.end
