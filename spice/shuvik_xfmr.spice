* ============================================================================
* shuvik_xfmr.spice    lumped centre-tapped transformer, four half-windings
* ============================================================================
* Whole windings: Lp 2.0 nH, Ls 3.5 nH, k 0.85 (M 2.25 nH), Q 10 at 4 GHz on
* both. Each winding is two coupled halves about its centre tap, so the
* common-mode inductance from the taps is defined as well as the differential.
*
*   half-to-half coupling in a winding   kh  = 0.60
*   primary half    Lph = Lp/(2(1+kh))   = 0.625 nH
*   secondary half  Lsh = Ls/(2(1+kh))   = 1.094 nH
*   same-side primary to secondary       ksa = 0.80
*   opposite-side primary to secondary   kso = 0.56
*   M = 2(ksa+kso)sqrt(Lph Lsh)          = 2.25 nH, k = 0.85
*   common mode at a tap Lh(1-kh)/2      = 0.125 nH primary, 0.219 nH secondary
*
* Winding capacitances are estimates for a two-turn primary and three-turn
* secondary on TopMetal2 (about 1 mm and 1.7 mm of trace). They load the tank
* by about 70 fF differential and are counted in its fixed parasitics.
* Dots: p1 and s1 move together.

.subckt shuvik_xfmr p1 p2 pct s1 s2 sct

* ---- primary halves --------------------------------------------------------
lp1   p1   np1   0.625n
rp1   np1  pct   2.5
lp2   pct  np2   0.625n
rp2   np2  p2    2.5

* ---- secondary halves ------------------------------------------------------
ls1   s1   ns1   1.094n
rs1   ns1  sct   4.4
ls2   sct  ns2   1.094n
rs2   ns2  s2    4.4

* ---- couplings -------------------------------------------------------------
kpp   lp1  lp2   0.60
kss   ls1  ls2   0.60
kp1s1 lp1  ls1   0.80
kp2s2 lp2  ls2   0.80
kp1s2 lp1  ls2   0.56
kp2s1 lp2  ls1   0.56

* ---- substrate capacitance -------------------------------------------------
cp1   p1   0     12.5f
cp2   p2   0     12.5f
cpct  pct  0     25f
cs1   s1   0     14f
cs2   s2   0     14f
csct  sct  0     28f

* ---- turn to turn ----------------------------------------------------------
cpp   p1   p2    5f
css   s1   s2    7f

* ---- primary to secondary --------------------------------------------------
cps11 p1   s1    15f
cps22 p2   s2    15f
cps12 p1   s2    15f
cps21 p2   s1    15f
.ends shuvik_xfmr
