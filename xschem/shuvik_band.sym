v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 120 -60 140 -60 {}
L 4 120 40 140 40 {}
L 4 120 20 140 20 {}
B 4 -120 -80 120 60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=dp dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=dn dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=b0 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=b1 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=b2 dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=vdd dir=inout}
B 5 137.5 37.5 142.5 42.5 {name=vss dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=vbn dir=in}
T {dp} -115 -66 0 0 0.2 0.2 {}
T {dn} -115 -46 0 0 0.2 0.2 {}
T {b0} -115 -6 0 0 0.2 0.2 {}
T {b1} -115 14 0 0 0.2 0.2 {}
T {b2} -115 34 0 0 0.2 0.2 {}
T {vdd} 115 -66 0 1 0.2 0.2 {}
T {vss} 115 34 0 1 0.2 0.2 {}
T {vbn} 115 14 0 1 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.25 0.25 {}
T {@name} 0 65 0 0 0.2 0.2 {}
