Shuvik overlap: every band at both ends of vtune
* ============================================================================
* overlap.sp    every band at the tuning ends, for the overlap
* ============================================================================
* The runs are those of the tune deck at vtune 0.2 and 1.0 V only, since the
* overlap of adjacent bands needs no other point.

.param band = 0
.param point = 0
.param kick = 8m

* ---- whole VCO, sources, loads and kick -------------------------------------
.include $ROOT/bench/vco_point.inc

* ---- analysis --------------------------------------------------------------
.save v(xvco.dp) v(xvco.dn) v(outp) v(outn) v(vt) vsup#branch

.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7
 foreach index 0 3
  alterparam band = $code
  alterparam point = $index
  reset
  tran 2p 13n 6.9n 5p
  rusage time traniter tranpoints accept rejected
  let tank = v(xvco.dp) - v(xvco.dn)
  let vout = v(outp) - v(outn)
  let idd = -vsup#branch
  let vtune = v(vt)
  wrdata band{$code}_{$index}.dat tank vout idd vtune
  destroy all
 end
end
.endc
.end
