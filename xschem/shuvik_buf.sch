v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {shuvik_buf    CML output buffer, AC-coupled from the tank} 0 -700 0 0 0.4 0.4 {}
T {1.8 mA tail mirrored from vbn, 375 ohm rppd loads, 15 fF per side} 0 -660 0 0 0.25 0.25 {}
T {The input bias follows an NMOS replica (M1) instead of a fraction of vdd, so the tail keeps
about 0.2 V across corners. A divider would drop the tail into triode at ss.} 900 -660 0 0 0.22 0.22 {}
C {devices/iopin.sym} 20 -580 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 20 -550 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 20 -520 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} 20 -490 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} 20 -460 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} 20 -430 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} 20 -400 0 0 {name=p7 lab=vbn}
C {devices/iopin.sym} 20 -370 0 0 {name=p8 lab=en}
T {input coupling and bias} 200 -560 0 0 0.3 0.3 {}
T {pair, loads and tail} 900 -560 0 0 0.3 0.3 {}
T {tail enable} 200 80 0 0 0.3 0.3 {}
T {96 fF, coupling 0.8} 140 -460 0 0 0.2 0.2 {}
T {10 kohm, tau 1.2 ns} 140 -300 0 0 0.2 0.2 {}
T {10 kohm} 540 -460 0 0 0.2 0.2 {}
T {bias ~0.97 V} 540 -380 0 0 0.2 0.2 {}
T {replica of M2 at 22 uA} 540 -300 0 0 0.2 0.2 {}
T {10 kohm, sets 0.23 V} 540 -140 0 0 0.2 0.2 {}
T {0.6 pF, quiet bias} 700 -300 0 0 0.2 0.2 {}
T {375 ohm, 0.68 V swing} 840 -460 0 0 0.2 0.2 {}
T {outputs ~0.88 V} 840 -380 0 0 0.2 0.2 {}
T {8 x 2u, Cin 31 fF} 840 -300 0 0 0.2 0.2 {}
T {tail ~0.23 V} 1060 -160 0 0 0.2 0.2 {}
T {1.8 mA, 1:36 of vbn diode} 840 -140 0 0 0.2 0.2 {}
T {wire 5 fF} 1400 -380 0 0 0.2 0.2 {}
T {tail_gate ~0.56 V on} 540 120 0 0 0.2 0.2 {}
T {8u pass gate, tail on in 10 ns} 540 320 0 0 0.2 0.2 {}
T {holds tail off} 840 320 0 0 0.2 0.2 {}
T {en inverters} 1140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -420 0 0 {name=C1
model=cap_cmim
w=8.0e-6
l=8.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -450 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 200 -390 0 0 {name=l2 lab=gate_p}
C {sg13g2_pr/cap_cmim.sym} 300 -420 0 0 {name=C2
model=cap_cmim
w=8.0e-6
l=8.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -450 0 0 {name=l3 lab=inn}
C {lab_pin.sym} 300 -390 0 0 {name=l4 lab=gate_n}
C {sg13g2_pr/rppd.sym} 200 -260 0 0 {name=R1
w=0.5e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -290 0 0 {name=l5 lab=gate_p}
C {lab_pin.sym} 200 -230 0 0 {name=l6 lab=bias}
C {sg13g2_pr/rppd.sym} 300 -260 0 0 {name=R2
w=0.5e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -290 0 0 {name=l7 lab=gate_n}
C {lab_pin.sym} 300 -230 0 0 {name=l8 lab=bias}
C {sg13g2_pr/rppd.sym} 500 -420 0 0 {name=R3
w=0.5e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -450 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 500 -390 0 0 {name=l10 lab=bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -260 0 0 {name=M1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -290 0 1 {name=l11 lab=bias}
C {lab_pin.sym} 480 -260 0 0 {name=l12 lab=bias}
C {lab_pin.sym} 520 -230 0 1 {name=l13 lab=replica}
C {lab_pin.sym} 520 -260 0 1 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 500 -100 0 0 {name=R4
w=0.5e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 -130 0 0 {name=l15 lab=replica}
C {lab_pin.sym} 500 -70 0 0 {name=l16 lab=bias_foot}
C {sg13g2_pr/cap_cmim.sym} 700 -260 0 0 {name=C3
model=cap_cmim
w=20.0e-6
l=20.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 700 -290 0 0 {name=l17 lab=bias}
C {lab_pin.sym} 700 -230 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 900 -420 0 0 {name=R5
w=4e-6
l=5.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -450 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 900 -390 0 0 {name=l20 lab=outn}
C {sg13g2_pr/rppd.sym} 1200 -420 0 0 {name=R6
w=4e-6
l=5.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -450 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1200 -390 0 0 {name=l22 lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -260 0 0 {name=M2
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -290 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 880 -260 0 0 {name=l24 lab=gate_p}
C {lab_pin.sym} 920 -230 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 920 -260 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -260 0 0 {name=M3
l=0.13u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -290 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 1180 -260 0 0 {name=l28 lab=gate_n}
C {lab_pin.sym} 1220 -230 0 1 {name=l29 lab=tail}
C {lab_pin.sym} 1220 -260 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=M4
l=0.5u
w=72u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -130 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 980 -100 0 0 {name=l32 lab=tail_gate}
C {lab_pin.sym} 1020 -70 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -420 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 -450 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 1400 -390 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -420 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -450 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 1500 -390 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -260 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1400 -290 0 0 {name=l39 lab=inp}
C {lab_pin.sym} 1400 -230 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -260 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -290 0 0 {name=l41 lab=inn}
C {lab_pin.sym} 1500 -230 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 -100 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 -130 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 1400 -70 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=M5
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 230 0 1 {name=l45 lab=vbn}
C {lab_pin.sym} 480 260 0 0 {name=l46 lab=en_buf}
C {lab_pin.sym} 520 290 0 1 {name=l47 lab=tail_gate}
C {lab_pin.sym} 520 260 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 160 0 0 {name=M6
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 190 0 1 {name=l49 lab=tail_gate}
C {lab_pin.sym} 480 160 0 0 {name=l50 lab=en_n}
C {lab_pin.sym} 520 130 0 1 {name=l51 lab=vbn}
C {lab_pin.sym} 520 160 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 230 0 1 {name=l53 lab=tail_gate}
C {lab_pin.sym} 780 260 0 0 {name=l54 lab=en_n}
C {lab_pin.sym} 820 290 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 820 260 0 1 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 160 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 700 130 0 0 {name=l57 lab=tail_gate}
C {lab_pin.sym} 700 190 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 160 0 0 {name=M8
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 190 0 1 {name=l59 lab=en_n}
C {lab_pin.sym} 1080 160 0 0 {name=l60 lab=en}
C {lab_pin.sym} 1120 130 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1120 160 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 260 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 230 0 1 {name=l63 lab=en_n}
C {lab_pin.sym} 1080 260 0 0 {name=l64 lab=en}
C {lab_pin.sym} 1120 290 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1120 260 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 160 0 0 {name=M10
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 190 0 1 {name=l67 lab=en_buf}
C {lab_pin.sym} 1280 160 0 0 {name=l68 lab=en_n}
C {lab_pin.sym} 1320 130 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1320 160 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 230 0 1 {name=l71 lab=en_buf}
C {lab_pin.sym} 1280 260 0 0 {name=l72 lab=en_n}
C {lab_pin.sym} 1320 290 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1320 260 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M12
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 1 {name=l200 lab=bias_foot}
C {lab_pin.sym} 480 0 0 0 {name=l201 lab=vbn}
C {lab_pin.sym} 520 30 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l203 lab=vss}
T {stops the bias branch without iref, 13 mV} 540 20 0 0 0.2 0.2 {}
