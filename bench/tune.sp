Shuvik tune: every band at vtune 0.2, 0.55, 0.65 and 1.0 V
* ============================================================================
* tune.sp    band and tuning sweep of the whole VCO
* ============================================================================
* Each band and tuning point is its own run from the DC operating point with en
* high. A charge kick starts the tank near its final amplitude, and the post
* measures 7 to 13 ns after it (shuvik/tune.py holds the same window).
* Output starts at 6.9 ns: ngspice writes from the first time point at or after
* tstart, which can fall just past it, and the window must lie inside the data.

.param band = 0
.param point = 0
.param kick = 8m

* ---- whole VCO, sources, loads and kick -------------------------------------
.include $ROOT/bench/vco_point.inc

* ---- divider ----------------------------------------------------------------
* The output and supply figures hold with the divider on outp and outn beside the
* 15 fF loads, drawing from the same vdd.
xdiv   vdd 0 outp outn en divout   shuvik_div
cdiv   divout 0      20f

* ---- analysis --------------------------------------------------------------
* Inner nets carry the flat names of the extracted core (xvar_gp). make writes a
* copy with hierarchical names for the schematic leaves (build/bench/tune.sp).
.save v(xvco.dp) v(xvco.dn) v(xvco.gp) v(xvco.gn) v(xvco.tap) v(outp) v(outn) v(vt) v(vdd) vsup#branch
+ v(xvco.xcore.xvar_gp) v(xvco.xcore.xvar_gn)
+ v(xvco.xcore.xband_sp1) v(xvco.xcore.xband_sn1) v(xvco.xcore.xband_g0)

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
 foreach index 0 1 2 3
  alterparam band = $code
  alterparam point = $index
  reset
  tran 2p 13n 6.9n 5p
  rusage time traniter tranpoints accept rejected
  let tank = v(xvco.dp) - v(xvco.dn)
  let vout = v(outp) - v(outn)
  let idd = -vsup#branch
  let vtune = v(vt)
  let tap = v(xvco.tap)
  let dp = v(xvco.dp)
  let dn = v(xvco.dn)
  let gp = v(xvco.gp)
  let gn = v(xvco.gn)
  let vdd = v(vdd)
  let vgp = v(xvco.xcore.xvar_gp)
  let vgn = v(xvco.xcore.xvar_gn)
  let sp1 = v(xvco.xcore.xband_sp1)
  let sn1 = v(xvco.xcore.xband_sn1)
  let sw0 = v(xvco.xcore.xband_g0)
  wrdata band{$code}_{$index}.dat tank vout idd vtune tap dp dn gp gn vdd vgp vgn sp1 sn1 sw0
  destroy all
 end
end
.endc
.end
