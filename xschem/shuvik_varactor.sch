v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {shuvik_varactor    AC-coupled inversion-mode PMOS varactor pair} 0 -620 0 0 0.4 0.4 {}
T {thick-oxide gates on the tank side, channel on vtune, n-well on vdd} 0 -580 0 0 0.25 0.25 {}
T {typed out by xschem/varactor_schematic.py} 0 -550 0 0 0.2 0.2 {}
C {devices/iopin.sym} 20 -520 0 0 {name=p1 lab=dp}
C {devices/iopin.sym} 20 -490 0 0 {name=p2 lab=dn}
C {devices/iopin.sym} 20 -460 0 0 {name=p3 lab=vtune}
C {devices/iopin.sym} 20 -430 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 20 -400 0 0 {name=p5 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=C1
model=cap_cmim
w=27e-6
l=27e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -330 0 0 {name=l1 lab=gp}
C {lab_pin.sym} 200 -270 0 0 {name=l2 lab=dp}
C {sg13g2_pr/rppd.sym} 340 -300 0 0 {name=R1
w=1e-6
l=8.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 340 -330 0 0 {name=l3 lab=gp}
C {lab_pin.sym} 340 -270 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 -300 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X
}
C {lab_pin.sym} 480 -330 0 0 {name=l5 lab=dp}
C {lab_pin.sym} 480 -270 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 -300 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X
}
C {lab_pin.sym} 580 -330 0 0 {name=l7 lab=gp}
C {lab_pin.sym} 580 -270 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -300 0 0 {name=M1
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -330 0 1 {name=l9 lab=vtune}
C {lab_pin.sym} 740 -300 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 780 -270 0 1 {name=l11 lab=vtune}
C {lab_pin.sym} 780 -300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -300 0 0 {name=M2
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -330 0 1 {name=l13 lab=vtune}
C {lab_pin.sym} 940 -300 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 980 -270 0 1 {name=l15 lab=vtune}
C {lab_pin.sym} 980 -300 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -300 0 0 {name=M3
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -330 0 1 {name=l17 lab=vtune}
C {lab_pin.sym} 1140 -300 0 0 {name=l18 lab=gp}
C {lab_pin.sym} 1180 -270 0 1 {name=l19 lab=vtune}
C {lab_pin.sym} 1180 -300 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -300 0 0 {name=M4
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -330 0 1 {name=l21 lab=vtune}
C {lab_pin.sym} 1340 -300 0 0 {name=l22 lab=gp}
C {lab_pin.sym} 1380 -270 0 1 {name=l23 lab=vtune}
C {lab_pin.sym} 1380 -300 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -300 0 0 {name=M5
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -330 0 1 {name=l25 lab=vtune}
C {lab_pin.sym} 1540 -300 0 0 {name=l26 lab=gp}
C {lab_pin.sym} 1580 -270 0 1 {name=l27 lab=vtune}
C {lab_pin.sym} 1580 -300 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -300 0 0 {name=M6
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -330 0 1 {name=l29 lab=vtune}
C {lab_pin.sym} 1740 -300 0 0 {name=l30 lab=gp}
C {lab_pin.sym} 1780 -270 0 1 {name=l31 lab=vtune}
C {lab_pin.sym} 1780 -300 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -180 0 0 {name=M7
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -210 0 1 {name=l33 lab=vtune}
C {lab_pin.sym} 740 -180 0 0 {name=l34 lab=gp}
C {lab_pin.sym} 780 -150 0 1 {name=l35 lab=vtune}
C {lab_pin.sym} 780 -180 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -180 0 0 {name=M8
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -210 0 1 {name=l37 lab=vtune}
C {lab_pin.sym} 940 -180 0 0 {name=l38 lab=gp}
C {lab_pin.sym} 980 -150 0 1 {name=l39 lab=vtune}
C {lab_pin.sym} 980 -180 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -180 0 0 {name=M9
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -210 0 1 {name=l41 lab=vtune}
C {lab_pin.sym} 1140 -180 0 0 {name=l42 lab=gp}
C {lab_pin.sym} 1180 -150 0 1 {name=l43 lab=vtune}
C {lab_pin.sym} 1180 -180 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -180 0 0 {name=M10
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -210 0 1 {name=l45 lab=vtune}
C {lab_pin.sym} 1340 -180 0 0 {name=l46 lab=gp}
C {lab_pin.sym} 1380 -150 0 1 {name=l47 lab=vtune}
C {lab_pin.sym} 1380 -180 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -180 0 0 {name=M11
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -210 0 1 {name=l49 lab=vtune}
C {lab_pin.sym} 1540 -180 0 0 {name=l50 lab=gp}
C {lab_pin.sym} 1580 -150 0 1 {name=l51 lab=vtune}
C {lab_pin.sym} 1580 -180 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -180 0 0 {name=M12
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -210 0 1 {name=l53 lab=vtune}
C {lab_pin.sym} 1740 -180 0 0 {name=l54 lab=gp}
C {lab_pin.sym} 1780 -150 0 1 {name=l55 lab=vtune}
C {lab_pin.sym} 1780 -180 0 1 {name=l56 lab=vdd}
T {Cc 1.10 pF} 150 -240 0 0 0.22 0.22 {}
T {coupling 0.75 to 0.88} 150 -220 0 0 0.22 0.22 {}
T {Rb 2.27 kohm} 300 -240 0 0 0.22 0.22 {}
T {tau 3.3 ns, low FM noise} 300 -220 0 0 0.22 0.22 {}
T {tank wire, MIM bottom plate} 440 -240 0 0 0.22 0.22 {}
T {gate wire} 560 -200 0 0 0.22 0.22 {}
T {gp 0 V DC, dp 0.55 V DC} 150 -380 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C2
model=cap_cmim
w=27e-6
l=27e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 70 0 0 {name=l57 lab=gn}
C {lab_pin.sym} 200 130 0 0 {name=l58 lab=dn}
C {sg13g2_pr/rppd.sym} 340 100 0 0 {name=R2
w=1e-6
l=8.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 340 70 0 0 {name=l59 lab=gn}
C {lab_pin.sym} 340 130 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 100 0 0 {name=C4 model=cparasitic C=8f spiceprefix=X
}
C {lab_pin.sym} 480 70 0 0 {name=l61 lab=dn}
C {lab_pin.sym} 480 130 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 580 100 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X
}
C {lab_pin.sym} 580 70 0 0 {name=l63 lab=gn}
C {lab_pin.sym} 580 130 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 100 0 0 {name=M13
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 70 0 1 {name=l65 lab=vtune}
C {lab_pin.sym} 740 100 0 0 {name=l66 lab=gn}
C {lab_pin.sym} 780 130 0 1 {name=l67 lab=vtune}
C {lab_pin.sym} 780 100 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 100 0 0 {name=M14
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 70 0 1 {name=l69 lab=vtune}
C {lab_pin.sym} 940 100 0 0 {name=l70 lab=gn}
C {lab_pin.sym} 980 130 0 1 {name=l71 lab=vtune}
C {lab_pin.sym} 980 100 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 100 0 0 {name=M15
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 70 0 1 {name=l73 lab=vtune}
C {lab_pin.sym} 1140 100 0 0 {name=l74 lab=gn}
C {lab_pin.sym} 1180 130 0 1 {name=l75 lab=vtune}
C {lab_pin.sym} 1180 100 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 100 0 0 {name=M16
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 70 0 1 {name=l77 lab=vtune}
C {lab_pin.sym} 1340 100 0 0 {name=l78 lab=gn}
C {lab_pin.sym} 1380 130 0 1 {name=l79 lab=vtune}
C {lab_pin.sym} 1380 100 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 100 0 0 {name=M17
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 70 0 1 {name=l81 lab=vtune}
C {lab_pin.sym} 1540 100 0 0 {name=l82 lab=gn}
C {lab_pin.sym} 1580 130 0 1 {name=l83 lab=vtune}
C {lab_pin.sym} 1580 100 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 100 0 0 {name=M18
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 70 0 1 {name=l85 lab=vtune}
C {lab_pin.sym} 1740 100 0 0 {name=l86 lab=gn}
C {lab_pin.sym} 1780 130 0 1 {name=l87 lab=vtune}
C {lab_pin.sym} 1780 100 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 220 0 0 {name=M19
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 190 0 1 {name=l89 lab=vtune}
C {lab_pin.sym} 740 220 0 0 {name=l90 lab=gn}
C {lab_pin.sym} 780 250 0 1 {name=l91 lab=vtune}
C {lab_pin.sym} 780 220 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 220 0 0 {name=M20
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 190 0 1 {name=l93 lab=vtune}
C {lab_pin.sym} 940 220 0 0 {name=l94 lab=gn}
C {lab_pin.sym} 980 250 0 1 {name=l95 lab=vtune}
C {lab_pin.sym} 980 220 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 220 0 0 {name=M21
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 190 0 1 {name=l97 lab=vtune}
C {lab_pin.sym} 1140 220 0 0 {name=l98 lab=gn}
C {lab_pin.sym} 1180 250 0 1 {name=l99 lab=vtune}
C {lab_pin.sym} 1180 220 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 220 0 0 {name=M22
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 190 0 1 {name=l101 lab=vtune}
C {lab_pin.sym} 1340 220 0 0 {name=l102 lab=gn}
C {lab_pin.sym} 1380 250 0 1 {name=l103 lab=vtune}
C {lab_pin.sym} 1380 220 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 220 0 0 {name=M23
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 190 0 1 {name=l105 lab=vtune}
C {lab_pin.sym} 1540 220 0 0 {name=l106 lab=gn}
C {lab_pin.sym} 1580 250 0 1 {name=l107 lab=vtune}
C {lab_pin.sym} 1580 220 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 220 0 0 {name=M24
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 190 0 1 {name=l109 lab=vtune}
C {lab_pin.sym} 1740 220 0 0 {name=l110 lab=gn}
C {lab_pin.sym} 1780 250 0 1 {name=l111 lab=vtune}
C {lab_pin.sym} 1780 220 0 1 {name=l112 lab=vdd}
T {Cc 1.10 pF} 150 160 0 0 0.22 0.22 {}
T {coupling 0.75 to 0.88} 150 180 0 0 0.22 0.22 {}
T {Rb 2.27 kohm} 300 160 0 0 0.22 0.22 {}
T {tau 3.3 ns, low FM noise} 300 180 0 0 0.22 0.22 {}
T {tank wire, MIM bottom plate} 440 160 0 0 0.22 0.22 {}
T {gate wire} 560 200 0 0 0.22 0.22 {}
T {gn 0 V DC, dn 0.55 V DC} 150 20 0 0 0.22 0.22 {}
T {12 per side for 67 fF range} 740 -420 0 0 0.22 0.22 {}
T {4 fingers for low well R} 740 -400 0 0 0.22 0.22 {}
T {thick oxide, 1.65 V gate to well} 740 -380 0 0 0.22 0.22 {}
T {C-V midpoint ~0.76 V tt} 740 -360 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cpara.sym} 200 420 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X
}
C {lab_pin.sym} 200 390 0 0 {name=l113 lab=vtune}
C {lab_pin.sym} 200 450 0 0 {name=l114 lab=vss}
T {vtune wire} 160 480 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 200 560 0 0 {name=C8
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 530 0 0 {name=l115 lab=vtune}
C {lab_pin.sym} 200 590 0 0 {name=l116 lab=vss}
T {2.0 pF, second-harmonic return} 160 620 0 0 0.22 0.22 {}
T {80 mV ripple on 1 kohm without it} 160 640 0 0 0.22 0.22 {}
T {no DC branch current} 300 420 0 0 0.22 0.22 {}
T {vtune load under 1 nA} 300 440 0 0 0.22 0.22 {}
