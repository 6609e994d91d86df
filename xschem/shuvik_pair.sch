v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {shuvik_pair    cross-coupled sg13_lv NMOS pair} 0 -500 0 0 0.4 0.4 {}
T {gates driven from the transformer secondary, crossed} 0 -460 0 0 0.25 0.25 {}
T {2.0 mA each, Vgs ~0.60 V tt} 140 -290 0 0 0.22 0.22 {}
T {tap 0.66 V at ss_cold} 140 -270 0 0 0.22 0.22 {}
T {2.0 mA each, Vgs ~0.60 V tt} 440 -290 0 0 0.22 0.22 {}
T {50 fingers of 2 um, ABBA row} 440 -270 0 0 0.22 0.22 {}
C {devices/iopin.sym} 20 -360 0 0 {name=p1 lab=dp}
C {devices/iopin.sym} 20 -330 0 0 {name=p2 lab=dn}
C {devices/iopin.sym} 20 -300 0 0 {name=p3 lab=gp}
C {devices/iopin.sym} 20 -270 0 0 {name=p4 lab=gn}
C {devices/iopin.sym} 20 -240 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M1
l=0.13u
w=100u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -230 0 1 {name=l1 lab=dp}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 220 -170 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M2
l=0.13u
w=100u
ng=50
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -230 0 1 {name=l5 lab=dn}
C {lab_pin.sym} 480 -200 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 520 -170 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 -200 0 1 {name=l8 lab=vss}
