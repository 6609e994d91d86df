v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=dp dir=inout}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=dn dir=inout}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vtune dir=inout}
L 7 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vdd dir=inout}
L 7 80 50 100 50 {}
B 5 97.5 47.5 102.5 52.5 {name=vss dir=inout}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=b2 dir=inout}
T {dp} -75 -57 0 0 0.2 0.2 {}
T {dn} -75 -37 0 0 0.2 0.2 {}
T {vtune} -75 23 0 0 0.2 0.2 {}
T {vdd} 75 -57 0 1 0.2 0.2 {}
T {vss} 75 43 0 1 0.2 0.2 {}
T {b2} -75 43 0 0 0.2 0.2 {}
T {@symname} -60 0 0 0 0.25 0.25 {}
T {@name} -60 -90 0 0 0.2 0.2 {}
