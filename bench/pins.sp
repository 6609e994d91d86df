Shuvik pins: iref voltage and vtune input capacitance
* ============================================================================
* pins.sp    iref pin voltage and vtune input capacitance
* ============================================================================
* Small-signal at the DC operating point with en high, before oscillation.

* ---- supplies and sources --------------------------------------------------
vsup   vdd    0      {vdd}
iref   iref   0      100u
ven    en     0      {vdd}
vvt    vt     0      dc 0.6 ac 1
vb0    b0     0      0
vb1    b1     0      0
vb2    b2     0      0

* ---- device under test -----------------------------------------------------
.include $ROOT/spice/shuvik_vco.spice
.include $ROOT/spice/shuvik_core.spice
.include $ROOT/spice/shuvik_xfmr.spice
xvco   vdd 0 iref en vt b0 b1 b2 outp outn   shuvik_vco

* ---- loads -----------------------------------------------------------------
cloadp outp   0      15f
cloadn outn   0      15f

* ---- analysis --------------------------------------------------------------
.control
op
let iref_pin_v = v(iref)
print iref_pin_v
ac lin 1 1meg 1meg
let cin_vtune_0v6_pf = imag(-i(vvt))/(2*pi*1e6)*1e12
print cin_vtune_0v6_pf
destroy all
alter vvt dc = 1.0
ac lin 1 1meg 1meg
let cin_vtune_1v0_pf = imag(-i(vvt))/(2*pi*1e6)*1e12
print cin_vtune_1v0_pf
destroy all
alter vvt dc = 0.2
ac lin 1 1meg 1meg
let cin_vtune_0v2_pf = imag(-i(vvt))/(2*pi*1e6)*1e12
print cin_vtune_0v2_pf
.endc
.end
