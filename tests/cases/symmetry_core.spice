* shuvik_core, small extracted case with known wiring capacitance
.subckt shuvik_core vdd vss dp dn gp gn tap
X0 dp gp vss vss sg13_lv_nmos w=2u l=0.13u
Cw0 dp vss 40e-15
Cw1 dn vss 42e-15
Cw2 dp dn 5e-15
Cw3 gp vss 10f
Cw4 gn vss 8.5f
Cw5 gp dn 1e-15
Cw6 gn dp 1.5e-15
Cw7 tap vss 7.0e-15
.ends shuvik_core
* a second cell, whose capacitors are not the core's
.subckt other dp vss
Cw0 dp vss 1e-12
.ends other
