* shuvik_core, no capacitor on gn
.subckt shuvik_core vdd vss dp dn gp gn
Cw0 dp vss 40e-15
Cw1 dn vss 40e-15
Cw2 gp vss 10e-15
.ends shuvik_core
