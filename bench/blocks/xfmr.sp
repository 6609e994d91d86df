Shuvik transformer: winding inductances and common-mode resonance
* ============================================================================
* xfmr.sp    lumped transformer alone, differential and common-mode drive
* ============================================================================
.include $ROOT/spice/shuvik_xfmr.spice

* ---- differential inductances at 100 MHz ------------------------------------
* Whole primary driven with the secondary open, then the whole secondary. The
* taps float, held only by 1 Gohm for the operating point.
iprim  0      p1a    dc 0 ac 1
xa     p1a    0      pcta  s1a   0     scta  shuvik_xfmr
rpa    pcta   0      1g
rsa    scta   0      1g
isec   0      s1b    dc 0 ac 1
xb     0      p2b    pctb  s1b   0     sctb  shuvik_xfmr
rpb    pctb   0      1g
rsb    sctb   0      1g
rp2b   p2b    0      1g

* ---- common mode at the drains ----------------------------------------------
* Both drains driven together against the tied centre taps, which the 3 pF tap
* capacitor holds at AC ground; 0.5 pF from each drain, gates 50 fF each.
icm1   0      p1c    dc 0 ac 0.5
icm2   0      p2c    dc 0 ac 0.5
xc     p1c    p2c    0     s1c   s2c   0     shuvik_xfmr
cd1    p1c    0      0.5p
cd2    p2c    0      0.5p
cg1    s1c    0      50f
cg2    s2c    0      50f

.control
ac lin 1 100meg 100meg
let w = 2*pi*100e6
let lp_nh = imag(v(p1a))/w*1e9
let m_nh = imag(v(s1a))/w*1e9
let ls_nh = imag(v(s1b))/w*1e9
let k = m_nh/sqrt(lp_nh*ls_nh)
echo "lp_nh = $&lp_nh"
echo "ls_nh = $&ls_nh"
echo "m_nh = $&m_nh"
echo "k = $&k"
destroy all

ac lin 2000 1g 30g
let z = abs(v(p1c))
let peak = vecmax(z)
let index = 0
let found = 0
while found = 0
  if z[index] >= peak
    let found = 1
  else
    let index = index + 1
  end
end
let cm_resonance_ghz = real(frequency[index])/1e9
echo "cm_resonance_ghz = $&cm_resonance_ghz"
.endc
.end
