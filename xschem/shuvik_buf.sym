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
L 7 -100 50 -80 50 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 0 -80 0 {}
L 7 80 -20 100 -20 {}
L 7 80 0 100 0 {}
L 7 -100 20 -80 20 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vdd dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=outn dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vbn dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=inout}
T {vdd} -75 -57 0 0 0.2 0.2 {}
T {vss} -75 43 0 0 0.2 0.2 {}
T {inp} -75 -27 0 0 0.2 0.2 {}
T {inn} -75 -7 0 0 0.2 0.2 {}
T {outp} 75 -27 0 1 0.2 0.2 {}
T {outn} 75 -7 0 1 0.2 0.2 {}
T {vbn} -75 13 0 0 0.2 0.2 {}
T {en} -75 30 0 0 0.2 0.2 {}
T {@symname} -40 -45 0 0 0.25 0.25 {}
T {@name} -60 -90 0 0 0.2 0.2 {}
