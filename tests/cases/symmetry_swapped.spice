* shuvik_core, the known case with dp and dn, gp and gn exchanged
.subckt shuvik_core vdd vss dp dn gp gn tap
Cw0 dn vss 40e-15
Cw1 dp vss 42e-15
Cw2 dn dp 5e-15
Cw3 gn vss 10f
Cw4 gp vss 8.5f
Cw5 gn dp 1e-15
Cw6 gp dn 1.5e-15
Cw7 tap vss 7.0e-15
.ends shuvik_core
