* shuvik_core, a capacitor line cut short
.subckt shuvik_core vdd vss dp dn gp gn
Cw0 dp vss 40e-15
Cw1 dn vss 40e-15
Cw2 gp vss 10e-15
Cw3 gn vss
.ends shuvik_core
