* shuvik_core, a capacitor value that is no number
.subckt shuvik_core vdd vss dp dn gp gn
Cw0 dp vss 40e-15
Cw1 dn vss 4o.0e-15
Cw2 gp vss 10e-15
Cw3 gn vss 10e-15
.ends shuvik_core
