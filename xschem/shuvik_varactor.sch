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
C {devices/iopin.sym} 20 -370 0 0 {name=p6 lab=b2}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=C1
model=cap_cmim
w=30e-6
l=30e-6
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
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -300 0 0 {name=M1
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -330 0 1 {name=l5 lab=vtune}
C {lab_pin.sym} 740 -300 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 780 -270 0 1 {name=l7 lab=vtune}
C {lab_pin.sym} 780 -300 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -300 0 0 {name=M2
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -330 0 1 {name=l9 lab=vtune}
C {lab_pin.sym} 940 -300 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 980 -270 0 1 {name=l11 lab=vtune}
C {lab_pin.sym} 980 -300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -300 0 0 {name=M3
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -330 0 1 {name=l13 lab=vtune}
C {lab_pin.sym} 1140 -300 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 1180 -270 0 1 {name=l15 lab=vtune}
C {lab_pin.sym} 1180 -300 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -300 0 0 {name=M4
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -330 0 1 {name=l17 lab=vtune}
C {lab_pin.sym} 1340 -300 0 0 {name=l18 lab=gp}
C {lab_pin.sym} 1380 -270 0 1 {name=l19 lab=vtune}
C {lab_pin.sym} 1380 -300 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -300 0 0 {name=M5
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -330 0 1 {name=l21 lab=vtune}
C {lab_pin.sym} 1540 -300 0 0 {name=l22 lab=gp}
C {lab_pin.sym} 1580 -270 0 1 {name=l23 lab=vtune}
C {lab_pin.sym} 1580 -300 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -300 0 0 {name=M6
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -330 0 1 {name=l25 lab=vtune}
C {lab_pin.sym} 1740 -300 0 0 {name=l26 lab=gp}
C {lab_pin.sym} 1780 -270 0 1 {name=l27 lab=vtune}
C {lab_pin.sym} 1780 -300 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -300 0 0 {name=M7
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -330 0 1 {name=l29 lab=vtune}
C {lab_pin.sym} 1940 -300 0 0 {name=l30 lab=gp}
C {lab_pin.sym} 1980 -270 0 1 {name=l31 lab=vtune}
C {lab_pin.sym} 1980 -300 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -300 0 0 {name=M8
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -330 0 1 {name=l33 lab=vtune}
C {lab_pin.sym} 2140 -300 0 0 {name=l34 lab=gp}
C {lab_pin.sym} 2180 -270 0 1 {name=l35 lab=vtune}
C {lab_pin.sym} 2180 -300 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 -300 0 0 {name=M9
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2380 -330 0 1 {name=l37 lab=vtune}
C {lab_pin.sym} 2340 -300 0 0 {name=l38 lab=gp}
C {lab_pin.sym} 2380 -270 0 1 {name=l39 lab=vtune}
C {lab_pin.sym} 2380 -300 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -300 0 0 {name=M10
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2580 -330 0 1 {name=l41 lab=vtune}
C {lab_pin.sym} 2540 -300 0 0 {name=l42 lab=gp}
C {lab_pin.sym} 2580 -270 0 1 {name=l43 lab=vtune}
C {lab_pin.sym} 2580 -300 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -180 0 0 {name=M11
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -210 0 1 {name=l45 lab=vtune}
C {lab_pin.sym} 740 -180 0 0 {name=l46 lab=gp}
C {lab_pin.sym} 780 -150 0 1 {name=l47 lab=vtune}
C {lab_pin.sym} 780 -180 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -180 0 0 {name=M12
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -210 0 1 {name=l49 lab=vtune}
C {lab_pin.sym} 940 -180 0 0 {name=l50 lab=gp}
C {lab_pin.sym} 980 -150 0 1 {name=l51 lab=vtune}
C {lab_pin.sym} 980 -180 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -180 0 0 {name=M13
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -210 0 1 {name=l53 lab=vtune}
C {lab_pin.sym} 1140 -180 0 0 {name=l54 lab=gp}
C {lab_pin.sym} 1180 -150 0 1 {name=l55 lab=vtune}
C {lab_pin.sym} 1180 -180 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -180 0 0 {name=M14
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -210 0 1 {name=l57 lab=vtune}
C {lab_pin.sym} 1340 -180 0 0 {name=l58 lab=gp}
C {lab_pin.sym} 1380 -150 0 1 {name=l59 lab=vtune}
C {lab_pin.sym} 1380 -180 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -180 0 0 {name=M15
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 -210 0 1 {name=l61 lab=vtune}
C {lab_pin.sym} 1540 -180 0 0 {name=l62 lab=gp}
C {lab_pin.sym} 1580 -150 0 1 {name=l63 lab=vtune}
C {lab_pin.sym} 1580 -180 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -180 0 0 {name=M16
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 -210 0 1 {name=l65 lab=vtune}
C {lab_pin.sym} 1740 -180 0 0 {name=l66 lab=gp}
C {lab_pin.sym} 1780 -150 0 1 {name=l67 lab=vtune}
C {lab_pin.sym} 1780 -180 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 -180 0 0 {name=M17
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 -210 0 1 {name=l69 lab=vtune}
C {lab_pin.sym} 1940 -180 0 0 {name=l70 lab=gp}
C {lab_pin.sym} 1980 -150 0 1 {name=l71 lab=vtune}
C {lab_pin.sym} 1980 -180 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 -180 0 0 {name=M18
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -210 0 1 {name=l73 lab=vtune}
C {lab_pin.sym} 2140 -180 0 0 {name=l74 lab=gp}
C {lab_pin.sym} 2180 -150 0 1 {name=l75 lab=vtune}
C {lab_pin.sym} 2180 -180 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 -180 0 0 {name=M19
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2380 -210 0 1 {name=l77 lab=vtune}
C {lab_pin.sym} 2340 -180 0 0 {name=l78 lab=gp}
C {lab_pin.sym} 2380 -150 0 1 {name=l79 lab=vtune}
C {lab_pin.sym} 2380 -180 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -180 0 0 {name=M20
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2580 -210 0 1 {name=l81 lab=vtune}
C {lab_pin.sym} 2540 -180 0 0 {name=l82 lab=gp}
C {lab_pin.sym} 2580 -150 0 1 {name=l83 lab=vtune}
C {lab_pin.sym} 2580 -180 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -300 0 0 {name=M41
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -330 0 1 {name=l85 lab=vband}
C {lab_pin.sym} 2080 -300 0 0 {name=l86 lab=gp}
C {lab_pin.sym} 2120 -270 0 1 {name=l87 lab=vband}
C {lab_pin.sym} 2120 -300 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -300 0 0 {name=M42
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 -330 0 1 {name=l89 lab=vband}
C {lab_pin.sym} 2280 -300 0 0 {name=l90 lab=gp}
C {lab_pin.sym} 2320 -270 0 1 {name=l91 lab=vband}
C {lab_pin.sym} 2320 -300 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -300 0 0 {name=M43
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -330 0 1 {name=l93 lab=vband}
C {lab_pin.sym} 2480 -300 0 0 {name=l94 lab=gp}
C {lab_pin.sym} 2520 -270 0 1 {name=l95 lab=vband}
C {lab_pin.sym} 2520 -300 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -300 0 0 {name=M44
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -330 0 1 {name=l97 lab=vband}
C {lab_pin.sym} 2680 -300 0 0 {name=l98 lab=gp}
C {lab_pin.sym} 2720 -270 0 1 {name=l99 lab=vband}
C {lab_pin.sym} 2720 -300 0 1 {name=l100 lab=vdd}
T {Cc 1.35 pF} 150 -240 0 0 0.22 0.22 {}
T {coupling 0.75 to 0.88} 150 -220 0 0 0.22 0.22 {}
T {Rb 2.27 kohm} 300 -240 0 0 0.22 0.22 {}
T {tau 3.3 ns, low FM noise} 300 -220 0 0 0.22 0.22 {}
T {gp 0 V DC, dp 0.55 V DC} 150 -380 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=C2
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 70 0 0 {name=l101 lab=gn}
C {lab_pin.sym} 200 130 0 0 {name=l102 lab=dn}
C {sg13g2_pr/rppd.sym} 340 100 0 0 {name=R2
w=1e-6
l=8.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 340 70 0 0 {name=l103 lab=gn}
C {lab_pin.sym} 340 130 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 100 0 0 {name=M21
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 70 0 1 {name=l105 lab=vtune}
C {lab_pin.sym} 740 100 0 0 {name=l106 lab=gn}
C {lab_pin.sym} 780 130 0 1 {name=l107 lab=vtune}
C {lab_pin.sym} 780 100 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 100 0 0 {name=M22
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 70 0 1 {name=l109 lab=vtune}
C {lab_pin.sym} 940 100 0 0 {name=l110 lab=gn}
C {lab_pin.sym} 980 130 0 1 {name=l111 lab=vtune}
C {lab_pin.sym} 980 100 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 100 0 0 {name=M23
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 70 0 1 {name=l113 lab=vtune}
C {lab_pin.sym} 1140 100 0 0 {name=l114 lab=gn}
C {lab_pin.sym} 1180 130 0 1 {name=l115 lab=vtune}
C {lab_pin.sym} 1180 100 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 100 0 0 {name=M24
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 70 0 1 {name=l117 lab=vtune}
C {lab_pin.sym} 1340 100 0 0 {name=l118 lab=gn}
C {lab_pin.sym} 1380 130 0 1 {name=l119 lab=vtune}
C {lab_pin.sym} 1380 100 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 100 0 0 {name=M25
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 70 0 1 {name=l121 lab=vtune}
C {lab_pin.sym} 1540 100 0 0 {name=l122 lab=gn}
C {lab_pin.sym} 1580 130 0 1 {name=l123 lab=vtune}
C {lab_pin.sym} 1580 100 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 100 0 0 {name=M26
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 70 0 1 {name=l125 lab=vtune}
C {lab_pin.sym} 1740 100 0 0 {name=l126 lab=gn}
C {lab_pin.sym} 1780 130 0 1 {name=l127 lab=vtune}
C {lab_pin.sym} 1780 100 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 100 0 0 {name=M27
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 70 0 1 {name=l129 lab=vtune}
C {lab_pin.sym} 1940 100 0 0 {name=l130 lab=gn}
C {lab_pin.sym} 1980 130 0 1 {name=l131 lab=vtune}
C {lab_pin.sym} 1980 100 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 100 0 0 {name=M28
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 70 0 1 {name=l133 lab=vtune}
C {lab_pin.sym} 2140 100 0 0 {name=l134 lab=gn}
C {lab_pin.sym} 2180 130 0 1 {name=l135 lab=vtune}
C {lab_pin.sym} 2180 100 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 100 0 0 {name=M29
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2380 70 0 1 {name=l137 lab=vtune}
C {lab_pin.sym} 2340 100 0 0 {name=l138 lab=gn}
C {lab_pin.sym} 2380 130 0 1 {name=l139 lab=vtune}
C {lab_pin.sym} 2380 100 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 100 0 0 {name=M30
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2580 70 0 1 {name=l141 lab=vtune}
C {lab_pin.sym} 2540 100 0 0 {name=l142 lab=gn}
C {lab_pin.sym} 2580 130 0 1 {name=l143 lab=vtune}
C {lab_pin.sym} 2580 100 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 220 0 0 {name=M31
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 190 0 1 {name=l145 lab=vtune}
C {lab_pin.sym} 740 220 0 0 {name=l146 lab=gn}
C {lab_pin.sym} 780 250 0 1 {name=l147 lab=vtune}
C {lab_pin.sym} 780 220 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 220 0 0 {name=M32
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 190 0 1 {name=l149 lab=vtune}
C {lab_pin.sym} 940 220 0 0 {name=l150 lab=gn}
C {lab_pin.sym} 980 250 0 1 {name=l151 lab=vtune}
C {lab_pin.sym} 980 220 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 220 0 0 {name=M33
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 190 0 1 {name=l153 lab=vtune}
C {lab_pin.sym} 1140 220 0 0 {name=l154 lab=gn}
C {lab_pin.sym} 1180 250 0 1 {name=l155 lab=vtune}
C {lab_pin.sym} 1180 220 0 1 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 220 0 0 {name=M34
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 190 0 1 {name=l157 lab=vtune}
C {lab_pin.sym} 1340 220 0 0 {name=l158 lab=gn}
C {lab_pin.sym} 1380 250 0 1 {name=l159 lab=vtune}
C {lab_pin.sym} 1380 220 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 220 0 0 {name=M35
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1580 190 0 1 {name=l161 lab=vtune}
C {lab_pin.sym} 1540 220 0 0 {name=l162 lab=gn}
C {lab_pin.sym} 1580 250 0 1 {name=l163 lab=vtune}
C {lab_pin.sym} 1580 220 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 220 0 0 {name=M36
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1780 190 0 1 {name=l165 lab=vtune}
C {lab_pin.sym} 1740 220 0 0 {name=l166 lab=gn}
C {lab_pin.sym} 1780 250 0 1 {name=l167 lab=vtune}
C {lab_pin.sym} 1780 220 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 220 0 0 {name=M37
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1980 190 0 1 {name=l169 lab=vtune}
C {lab_pin.sym} 1940 220 0 0 {name=l170 lab=gn}
C {lab_pin.sym} 1980 250 0 1 {name=l171 lab=vtune}
C {lab_pin.sym} 1980 220 0 1 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 220 0 0 {name=M38
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 190 0 1 {name=l173 lab=vtune}
C {lab_pin.sym} 2140 220 0 0 {name=l174 lab=gn}
C {lab_pin.sym} 2180 250 0 1 {name=l175 lab=vtune}
C {lab_pin.sym} 2180 220 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2360 220 0 0 {name=M39
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2380 190 0 1 {name=l177 lab=vtune}
C {lab_pin.sym} 2340 220 0 0 {name=l178 lab=gn}
C {lab_pin.sym} 2380 250 0 1 {name=l179 lab=vtune}
C {lab_pin.sym} 2380 220 0 1 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 220 0 0 {name=M40
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2580 190 0 1 {name=l181 lab=vtune}
C {lab_pin.sym} 2540 220 0 0 {name=l182 lab=gn}
C {lab_pin.sym} 2580 250 0 1 {name=l183 lab=vtune}
C {lab_pin.sym} 2580 220 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 100 0 0 {name=M45
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 70 0 1 {name=l185 lab=vband}
C {lab_pin.sym} 2080 100 0 0 {name=l186 lab=gn}
C {lab_pin.sym} 2120 130 0 1 {name=l187 lab=vband}
C {lab_pin.sym} 2120 100 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 100 0 0 {name=M46
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 70 0 1 {name=l189 lab=vband}
C {lab_pin.sym} 2280 100 0 0 {name=l190 lab=gn}
C {lab_pin.sym} 2320 130 0 1 {name=l191 lab=vband}
C {lab_pin.sym} 2320 100 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 100 0 0 {name=M47
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 70 0 1 {name=l193 lab=vband}
C {lab_pin.sym} 2480 100 0 0 {name=l194 lab=gn}
C {lab_pin.sym} 2520 130 0 1 {name=l195 lab=vband}
C {lab_pin.sym} 2520 100 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 100 0 0 {name=M48
l=0.4u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 70 0 1 {name=l197 lab=vband}
C {lab_pin.sym} 2680 100 0 0 {name=l198 lab=gn}
C {lab_pin.sym} 2720 130 0 1 {name=l199 lab=vband}
C {lab_pin.sym} 2720 100 0 1 {name=l200 lab=vdd}
T {Cc 1.35 pF} 150 160 0 0 0.22 0.22 {}
T {coupling 0.75 to 0.88} 150 180 0 0 0.22 0.22 {}
T {Rb 2.27 kohm} 300 160 0 0 0.22 0.22 {}
T {tau 3.3 ns, low FM noise} 300 180 0 0 0.22 0.22 {}
T {gn 0 V DC, dn 0.55 V DC} 150 20 0 0 0.22 0.22 {}
T {16 per side, range 1.5 band steps} 740 -420 0 0 0.22 0.22 {}
T {4 fingers for low well R} 740 -400 0 0 0.22 0.22 {}
T {thick oxide, 1.65 V gate to well} 740 -380 0 0 0.22 0.22 {}
T {C-V midpoint ~0.76 V tt} 740 -360 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 200 560 0 0 {name=C8
model=cap_cmim
w=36.5e-6
l=36.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 530 0 0 {name=l201 lab=vtune}
C {lab_pin.sym} 200 590 0 0 {name=l202 lab=vss}
T {2.0 pF, second-harmonic return} 160 620 0 0 0.22 0.22 {}
T {80 mV ripple on 1 kohm without it} 160 640 0 0 0.22 0.22 {}
T {no DC branch current} 300 420 0 0 0.22 0.22 {}
T {vtune load under 1 nA} 300 440 0 0 0.22 0.22 {}
T {b2 segment: vband follows vtune in bands 4 to 7, held at vss in 0 to 3} 2060 -420 0 0 0.25 0.25 {}
T {4 per side, Kvco +25% in the low bands} 2060 -380 0 0 0.22 0.22 {}
T {minimum C at vss, so band 3 to 4 overlap holds} 2060 -360 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 420 0 0 {name=M49
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 390 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 2080 420 0 0 {name=l204 lab=b2}
C {lab_pin.sym} 2120 450 0 1 {name=l205 lab=b2_n}
C {lab_pin.sym} 2120 420 0 1 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 560 0 0 {name=M50
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 530 0 1 {name=l207 lab=b2_n}
C {lab_pin.sym} 2080 560 0 0 {name=l208 lab=b2}
C {lab_pin.sym} 2120 590 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 2120 560 0 1 {name=l210 lab=vss}
T {b2 inverter} 2060 620 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 420 0 0 {name=M51
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 390 0 1 {name=l211 lab=vtune}
C {lab_pin.sym} 2280 420 0 0 {name=l212 lab=b2}
C {lab_pin.sym} 2320 450 0 1 {name=l213 lab=vband}
C {lab_pin.sym} 2320 420 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 560 0 0 {name=M52
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 530 0 1 {name=l215 lab=vtune}
C {lab_pin.sym} 2280 560 0 0 {name=l216 lab=b2_n}
C {lab_pin.sym} 2320 590 0 1 {name=l217 lab=vband}
C {lab_pin.sym} 2320 560 0 1 {name=l218 lab=vdd}
T {pass gate, ~0.5 kohm} 2260 620 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 420 0 0 {name=M53
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 390 0 1 {name=l219 lab=vband}
C {lab_pin.sym} 2480 420 0 0 {name=l220 lab=b2_n}
C {lab_pin.sym} 2520 450 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 2520 420 0 1 {name=l222 lab=vss}
T {holds vband at vss} 2460 480 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 2700 420 0 0 {name=C9
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2700 390 0 0 {name=l223 lab=vband}
C {lab_pin.sym} 2700 450 0 0 {name=l224 lab=vss}
T {0.5 pF, second-harmonic return} 2660 480 0 0 0.22 0.22 {}
