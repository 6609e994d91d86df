* written by shuvik.transformer with: python3 -m shuvik.transformer --style stacked --outer 277 --width 14 --spacing 3 --turns 2 3 --layers TopMetal2 TopMetal1 --out spice/shuvik_xfmr.spice
* ============================================================================
* shuvik_xfmr.spice    lumped centre-tapped transformer, four half-windings
* ============================================================================
* Stacked windings of 2 and 3 turns on TopMetal2 over TopMetal1, outer 277 um,
* width 14 um, spacing 3 um, by the Greenhouse segment method.
* Whole windings: Lp 2.135 nH, Ls 3.746 nH, M 2.388 nH, k 0.844.
* Resistances give Q 10 at 4 GHz on each whole winding.
* Capacitances are lumped by energy, with the voltage linear along each half,
* so some branches are negative. Across the primary, with the taps grounded and
* the secondary at 1.3 times the primary's voltage, they load 79.4 fF.
* Dots: p1 and s1 move together.

.subckt shuvik_xfmr p1 p2 pct s1 s2 sct

* ---- primary halves --------------------------------------------------------
lp1   p1   np1   0.6701n
rp1   np1  pct   2.683
lp2   pct  np2   0.6701n
rp2   np2  p2    2.683

* ---- secondary halves ------------------------------------------------------
ls1   s1   ns1   1.1672n
rs1   ns1  sct   4.707
ls2   sct  ns2   1.1672n
rs2   ns2  s2    4.707

* ---- couplings -------------------------------------------------------------
kpp   lp1  lp2   0.5930
kss   ls1  ls2   0.6045
kp1s1 lp1  ls1   0.7473
kp2s2 lp2  ls2   0.7473
kp1s2 lp1  ls2   0.6027
kp2s1 lp2  ls1   0.6027

* ---- to ground -------------------------------------------------------------
cp1   p1   0     0.000f
cp2   p2   0     0.000f
cpct  pct  0     0.000f
cs1   s1   0     75.397f
cs2   s2   0     75.397f
csct  sct  0     144.356f

* ---- within a winding ------------------------------------------------------
cpp   p1   p2    4.976f
cp1t  p1   pct   -24.192f
cp2t  p2   pct   -24.192f
css   s1   s2    8.893f
cs1t  s1   sct   -53.724f
cs2t  s2   sct   -53.724f

* ---- primary to secondary --------------------------------------------------
cps11 p1   s1    67.983f
cps22 p2   s2    67.983f
cps12 p1   s2    0.000f
cps21 p2   s1    0.000f
cps1t p1   sct   21.318f
cps2t p2   sct   21.318f
cpst1 pct  s1    46.666f
cpst2 pct  s2    46.666f
cpstt pct  sct   85.272f
.ends shuvik_xfmr
