* ============================================================================
* shuvik_core.spice    drawn core: pair, varactors, band array, tail
* ============================================================================
.subckt shuvik_core vdd vss iref en vtune b0 b1 b2 dp dn gp gn tap vbn

* ---- tank devices ----------------------------------------------------------
xpair  dp  dn  gp  gn  vss                     shuvik_pair
xvar   dp  dn  vtune  vdd  vss  b2             shuvik_varactor
xband  dp  dn  b0  b1  b2  vdd  vss  vbn       shuvik_band

* ---- bias ------------------------------------------------------------------
xtail  vdd  vss  iref  en  tap  vbn            shuvik_tail
.ends shuvik_core
