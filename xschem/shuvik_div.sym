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
L 7 -100 30 -80 30 {}
L 7 80 -10 100 -10 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vdd dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=vss dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=en dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=divout dir=inout}
T {vdd} -75 -57 0 0 0.2 0.2 {}
T {vss} -75 43 0 0 0.2 0.2 {}
T {inp} -75 -27 0 0 0.2 0.2 {}
T {inn} -75 -7 0 0 0.2 0.2 {}
T {en} -75 23 0 0 0.2 0.2 {}
T {divout} 75 -17 0 1 0.2 0.2 {}
T {@symname} -40 -45 0 0 0.25 0.25 {}
T {@name} -60 -90 0 0 0.2 0.2 {}
