* written by shuvik.transformer with: python3 -m shuvik.transformer --style stacked --outer 266 --width 14 --spacing 3 --turns 2 3 --layers TopMetal2 TopMetal1 --out spice/shuvik_xfmr.spice
* ============================================================================
* shuvik_xfmr.spice    lumped centre-tapped transformer, four half-windings
* ============================================================================
* Stacked windings of 2 and 3 turns on TopMetal2 over TopMetal1, outer 266 um,
* width 14 um, spacing 3 um, by the Greenhouse segment method.
* Whole windings: Lp 2.006 nH, Ls 3.493 nH, M 2.229 nH, k 0.842.
* Resistances give Q 10 at 4 GHz on each whole winding.
* Capacitances are lumped by energy, with the voltage linear along each half,
* so some branches are negative. Across the primary, with the taps grounded and
* the secondary at 1.3 times the primary's voltage, they load 75.5 fF.
* Dots: p1 and s1 move together.

.subckt shuvik_xfmr p1 p2 pct s1 s2 sct

* ---- primary halves --------------------------------------------------------
lp1   p1   np1   0.6317n
rp1   np1  pct   2.521
lp2   pct  np2   0.6317n
rp2   np2  p2    2.521

* ---- secondary halves ------------------------------------------------------
ls1   s1   ns1   1.0911n
rs1   ns1  sct   4.389
ls2   sct  ns2   1.0911n
rs2   ns2  s2    4.389

* ---- couplings -------------------------------------------------------------
kpp   lp1  lp2   0.5881
kss   ls1  ls2   0.6006
kp1s1 lp1  ls1   0.7453
kp2s2 lp2  ls2   0.7453
kp1s2 lp1  ls2   0.5973
kp2s1 lp2  ls1   0.5973

* ---- to ground -------------------------------------------------------------
cp1   p1   0     0.000f
cp2   p2   0     0.000f
cpct  pct  0     0.000f
cs1   s1   0     71.972f
cs2   s2   0     71.972f
csct  sct  0     137.549f

* ---- within a winding ------------------------------------------------------
cpp   p1   p2    4.713f
cp1t  p1   pct   -23.127f
cp2t  p2   pct   -23.127f
css   s1   s2    8.386f
cs1t  s1   sct   -51.324f
cs2t  s2   sct   -51.324f

* ---- primary to secondary --------------------------------------------------
cps11 p1   s1    64.873f
cps22 p2   s2    64.873f
cps12 p1   s2    0.000f
cps21 p2   s1    0.000f
cps1t p1   sct   20.436f
cps2t p2   sct   20.436f
cpst1 pct  s1    44.437f
cpst2 pct  s2    44.437f
cpstt pct  sct   81.743f
.ends shuvik_xfmr
