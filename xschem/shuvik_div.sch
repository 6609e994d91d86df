v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {shuvik_div    divide-by-16, two CML stages and a TSPC pair} 0 -760 0 0 0.4 0.4 {}
T {0.64 mA at tt and 4.8 GHz, inputs DC-coupled to the buffer outputs (~0.88 V)} 0 -720 0 0 0.25 0.25 {}
T {With en low every tail and the reference are off and conv is pulled high, which holds ck1 low.
ck2 is reset low and ck3 high, leaving no node floating and divout low.
Latch 2 has a longer q2p load to break the symmetric state that the first stage can hold
for nanoseconds at ff_hot. The CMOS conversion runs at 1.2 GHz, because a TSPC stage
clocked at 2.4 GHz failed to toggle at ss_hot.} 1500 -900 0 0 0.22 0.22 {}
T {TSPC node a1 dips 0.26 V below ground at ff_cold, and MS1b then sees 1.58 V drain to bulk.} 300 560 0 0 0.2 0.2 {}
T {tt, 4.8 GHz: nbias 0.46 V, tail1 0.14 V, track1 0.43 V, q1 0.91 V mean, tail3 0.13 V, track3 0.44 V,
q3 0.90 V mean, mir 0.61 V, conv_tail 0.23 V. Reference 22 uA, latches 1 and 2 157 uA each,
latches 3 and 4 77 uA each, converter 88 uA, CMOS stages 66 uA.} 1300 520 0 0 0.2 0.2 {}
C {devices/iopin.sym} 20 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 20 -570 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 20 -540 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} 20 -510 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} 20 -480 0 0 {name=p5 lab=en}
C {devices/iopin.sym} 20 -450 0 0 {name=p6 lab=divout}
T {enable and bias} 300 -590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 280 -500 0 0 {name=l2 lab=en}
C {lab_pin.sym} 320 -470 0 1 {name=l3 lab=en_n}
C {lab_pin.sym} 320 -500 0 1 {name=l4 lab=vdd}
T {en inverter, small load} 280 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -500 0 0 {name=M3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 -530 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 530 -500 0 0 {name=l6 lab=en_n}
C {lab_pin.sym} 570 -470 0 1 {name=l7 lab=ref_top}
C {lab_pin.sym} 570 -500 0 1 {name=l8 lab=vdd}
T {switch, 10 mV drop} 530 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=M4
l=0.3u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -530 0 1 {name=l9 lab=nbias}
C {lab_pin.sym} 780 -500 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 820 -470 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 -500 0 1 {name=l12 lab=vss}
T {diode, nbias ~0.46 V} 780 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -340 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -370 0 1 {name=l13 lab=en_n}
C {lab_pin.sym} 280 -340 0 0 {name=l14 lab=en}
C {lab_pin.sym} 320 -310 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -340 0 1 {name=l16 lab=vss}
T {en inverter} 280 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 550 -340 0 0 {name=R1
w=0.5e-6
l=65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 550 -370 0 0 {name=l17 lab=ref_top}
C {lab_pin.sym} 550 -310 0 0 {name=l18 lab=nbias}
T {34 kohm, 22 uA} 530 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -340 0 0 {name=M5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -370 0 1 {name=l19 lab=nbias}
C {lab_pin.sym} 780 -340 0 0 {name=l20 lab=en_n}
C {lab_pin.sym} 820 -310 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 820 -340 0 1 {name=l22 lab=vss}
T {holds every tail off} 780 -295 0 0 0.2 0.2 {}
T {latch 1, clocked by inp} 1300 -590 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1300 -500 0 0 {name=RL1a
w=0.5e-6
l=7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 -530 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1300 -470 0 0 {name=l24 lab=q1n}
T {3.6 kohm, 0.56 V swing} 1280 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1550 -500 0 0 {name=RL1b
w=0.5e-6
l=7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1550 -530 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1550 -470 0 0 {name=l26 lab=q1p}
T {3.6 kohm, 0.56 V swing} 1530 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -500 0 0 {name=MD1a
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -530 0 1 {name=l27 lab=q1n}
C {lab_pin.sym} 1780 -500 0 0 {name=l28 lab=q2n}
C {lab_pin.sym} 1820 -470 0 1 {name=l29 lab=track1}
C {lab_pin.sym} 1820 -500 0 1 {name=l30 lab=vss}
T {low Vgs, tail headroom} 1780 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -500 0 0 {name=MD1b
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2070 -530 0 1 {name=l31 lab=q1p}
C {lab_pin.sym} 2030 -500 0 0 {name=l32 lab=q2p}
C {lab_pin.sym} 2070 -470 0 1 {name=l33 lab=track1}
C {lab_pin.sym} 2070 -500 0 1 {name=l34 lab=vss}
T {low Vgs, tail headroom} 2030 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -340 0 0 {name=MH1a
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -370 0 1 {name=l35 lab=q1n}
C {lab_pin.sym} 1280 -340 0 0 {name=l36 lab=q1p}
C {lab_pin.sym} 1320 -310 0 1 {name=l37 lab=hold1}
C {lab_pin.sym} 1320 -340 0 1 {name=l38 lab=vss}
T {gm R ~2 at ff_hot} 1280 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 -340 0 0 {name=MH1b
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1570 -370 0 1 {name=l39 lab=q1p}
C {lab_pin.sym} 1530 -340 0 0 {name=l40 lab=q1n}
C {lab_pin.sym} 1570 -310 0 1 {name=l41 lab=hold1}
C {lab_pin.sym} 1570 -340 0 1 {name=l42 lab=vss}
T {gm R ~2 at ff_hot} 1530 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -340 0 0 {name=MC1a
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -370 0 1 {name=l43 lab=track1}
C {lab_pin.sym} 1780 -340 0 0 {name=l44 lab=inp}
C {lab_pin.sym} 1820 -310 0 1 {name=l45 lab=tail1}
C {lab_pin.sym} 1820 -340 0 1 {name=l46 lab=vss}
T {Cin 8 fF a side} 1780 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 -340 0 0 {name=MC1b
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2070 -370 0 1 {name=l47 lab=hold1}
C {lab_pin.sym} 2030 -340 0 0 {name=l48 lab=inn}
C {lab_pin.sym} 2070 -310 0 1 {name=l49 lab=tail1}
C {lab_pin.sym} 2070 -340 0 1 {name=l50 lab=vss}
T {Cin 8 fF a side} 2030 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -180 0 0 {name=MT1
l=0.3u
w=18u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -210 0 1 {name=l51 lab=tail1}
C {lab_pin.sym} 1280 -180 0 0 {name=l52 lab=nbias}
C {lab_pin.sym} 1320 -150 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1320 -180 0 1 {name=l54 lab=vss}
T {1:9 of M4, ~157 uA} 1280 -135 0 0 0.2 0.2 {}
T {latch 2, clocked by inn} 2400 -590 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2400 -500 0 0 {name=RL2a
w=0.5e-6
l=7e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2400 -530 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2400 -470 0 0 {name=l56 lab=q2n}
T {3.6 kohm, 0.56 V swing} 2380 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2650 -500 0 0 {name=RL2b
w=0.5e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2650 -530 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 2650 -470 0 0 {name=l58 lab=q2p}
T {7% long, breaks symmetry} 2630 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -500 0 0 {name=MD2a
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 -530 0 1 {name=l59 lab=q2n}
C {lab_pin.sym} 2880 -500 0 0 {name=l60 lab=q1p}
C {lab_pin.sym} 2920 -470 0 1 {name=l61 lab=track2}
C {lab_pin.sym} 2920 -500 0 1 {name=l62 lab=vss}
T {low Vgs, tail headroom} 2880 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 -500 0 0 {name=MD2b
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3170 -530 0 1 {name=l63 lab=q2p}
C {lab_pin.sym} 3130 -500 0 0 {name=l64 lab=q1n}
C {lab_pin.sym} 3170 -470 0 1 {name=l65 lab=track2}
C {lab_pin.sym} 3170 -500 0 1 {name=l66 lab=vss}
T {low Vgs, tail headroom} 3130 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -340 0 0 {name=MH2a
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -370 0 1 {name=l67 lab=q2n}
C {lab_pin.sym} 2380 -340 0 0 {name=l68 lab=q2p}
C {lab_pin.sym} 2420 -310 0 1 {name=l69 lab=hold2}
C {lab_pin.sym} 2420 -340 0 1 {name=l70 lab=vss}
T {gm R ~2 at ff_hot} 2380 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 -340 0 0 {name=MH2b
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2670 -370 0 1 {name=l71 lab=q2p}
C {lab_pin.sym} 2630 -340 0 0 {name=l72 lab=q2n}
C {lab_pin.sym} 2670 -310 0 1 {name=l73 lab=hold2}
C {lab_pin.sym} 2670 -340 0 1 {name=l74 lab=vss}
T {gm R ~2 at ff_hot} 2630 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -340 0 0 {name=MC2a
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 -370 0 1 {name=l75 lab=track2}
C {lab_pin.sym} 2880 -340 0 0 {name=l76 lab=inn}
C {lab_pin.sym} 2920 -310 0 1 {name=l77 lab=tail2}
C {lab_pin.sym} 2920 -340 0 1 {name=l78 lab=vss}
T {Cin 8 fF a side} 2880 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 -340 0 0 {name=MC2b
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3170 -370 0 1 {name=l79 lab=hold2}
C {lab_pin.sym} 3130 -340 0 0 {name=l80 lab=inp}
C {lab_pin.sym} 3170 -310 0 1 {name=l81 lab=tail2}
C {lab_pin.sym} 3170 -340 0 1 {name=l82 lab=vss}
T {Cin 8 fF a side} 3130 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -180 0 0 {name=MT2
l=0.3u
w=18u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -210 0 1 {name=l83 lab=tail2}
C {lab_pin.sym} 2380 -180 0 0 {name=l84 lab=nbias}
C {lab_pin.sym} 2420 -150 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2420 -180 0 1 {name=l86 lab=vss}
T {1:9 of M4, ~157 uA} 2380 -135 0 0 0.2 0.2 {}
T {latch 3, clocked by q2p} 1300 10 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1300 100 0 0 {name=RL3a
w=0.5e-6
l=16e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 70 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1300 130 0 0 {name=l88 lab=q3n}
T {8.3 kohm, 0.53 V swing} 1280 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1550 100 0 0 {name=RL3b
w=0.5e-6
l=16e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1550 70 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1550 130 0 0 {name=l90 lab=q3p}
T {8.3 kohm, 0.53 V swing} 1530 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MD3a
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 70 0 1 {name=l91 lab=q3n}
C {lab_pin.sym} 1780 100 0 0 {name=l92 lab=q4n}
C {lab_pin.sym} 1820 130 0 1 {name=l93 lab=track3}
C {lab_pin.sym} 1820 100 0 1 {name=l94 lab=vss}
T {wide, track3 0.44 V at ss} 1780 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 100 0 0 {name=MD3b
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2070 70 0 1 {name=l95 lab=q3p}
C {lab_pin.sym} 2030 100 0 0 {name=l96 lab=q4p}
C {lab_pin.sym} 2070 130 0 1 {name=l97 lab=track3}
C {lab_pin.sym} 2070 100 0 1 {name=l98 lab=vss}
T {wide, track3 0.44 V at ss} 2030 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=MH3a
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 230 0 1 {name=l99 lab=q3n}
C {lab_pin.sym} 1280 260 0 0 {name=l100 lab=q3p}
C {lab_pin.sym} 1320 290 0 1 {name=l101 lab=hold3}
C {lab_pin.sym} 1320 260 0 1 {name=l102 lab=vss}
T {regenerates at ss_hot} 1280 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 260 0 0 {name=MH3b
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1570 230 0 1 {name=l103 lab=q3p}
C {lab_pin.sym} 1530 260 0 0 {name=l104 lab=q3n}
C {lab_pin.sym} 1570 290 0 1 {name=l105 lab=hold3}
C {lab_pin.sym} 1570 260 0 1 {name=l106 lab=vss}
T {regenerates at ss_hot} 1530 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=MC3a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 230 0 1 {name=l107 lab=track3}
C {lab_pin.sym} 1780 260 0 0 {name=l108 lab=q2p}
C {lab_pin.sym} 1820 290 0 1 {name=l109 lab=tail3}
C {lab_pin.sym} 1820 260 0 1 {name=l110 lab=vss}
T {narrow, light load on q2} 1780 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 260 0 0 {name=MC3b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2070 230 0 1 {name=l111 lab=hold3}
C {lab_pin.sym} 2030 260 0 0 {name=l112 lab=q2n}
C {lab_pin.sym} 2070 290 0 1 {name=l113 lab=tail3}
C {lab_pin.sym} 2070 260 0 1 {name=l114 lab=vss}
T {narrow, light load on q2} 2030 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 420 0 0 {name=MT3
l=0.3u
w=9u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 390 0 1 {name=l115 lab=tail3}
C {lab_pin.sym} 1280 420 0 0 {name=l116 lab=nbias}
C {lab_pin.sym} 1320 450 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1320 420 0 1 {name=l118 lab=vss}
T {1:4.5 of M4, ~77 uA} 1280 465 0 0 0.2 0.2 {}
T {latch 4, clocked by q2n} 2400 10 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2400 100 0 0 {name=RL4a
w=0.5e-6
l=16e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2400 70 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2400 130 0 0 {name=l120 lab=q4n}
T {8.3 kohm, 0.53 V swing} 2380 145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2650 100 0 0 {name=RL4b
w=0.5e-6
l=16e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2650 70 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2650 130 0 0 {name=l122 lab=q4p}
T {8.3 kohm, 0.53 V swing} 2630 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 100 0 0 {name=MD4a
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 70 0 1 {name=l123 lab=q4n}
C {lab_pin.sym} 2880 100 0 0 {name=l124 lab=q3p}
C {lab_pin.sym} 2920 130 0 1 {name=l125 lab=track4}
C {lab_pin.sym} 2920 100 0 1 {name=l126 lab=vss}
T {wide, track3 0.44 V at ss} 2880 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 100 0 0 {name=MD4b
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3170 70 0 1 {name=l127 lab=q4p}
C {lab_pin.sym} 3130 100 0 0 {name=l128 lab=q3n}
C {lab_pin.sym} 3170 130 0 1 {name=l129 lab=track4}
C {lab_pin.sym} 3170 100 0 1 {name=l130 lab=vss}
T {wide, track3 0.44 V at ss} 3130 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 260 0 0 {name=MH4a
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 230 0 1 {name=l131 lab=q4n}
C {lab_pin.sym} 2380 260 0 0 {name=l132 lab=q4p}
C {lab_pin.sym} 2420 290 0 1 {name=l133 lab=hold4}
C {lab_pin.sym} 2420 260 0 1 {name=l134 lab=vss}
T {regenerates at ss_hot} 2380 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 260 0 0 {name=MH4b
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2670 230 0 1 {name=l135 lab=q4p}
C {lab_pin.sym} 2630 260 0 0 {name=l136 lab=q4n}
C {lab_pin.sym} 2670 290 0 1 {name=l137 lab=hold4}
C {lab_pin.sym} 2670 260 0 1 {name=l138 lab=vss}
T {regenerates at ss_hot} 2630 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 260 0 0 {name=MC4a
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 230 0 1 {name=l139 lab=track4}
C {lab_pin.sym} 2880 260 0 0 {name=l140 lab=q2n}
C {lab_pin.sym} 2920 290 0 1 {name=l141 lab=tail4}
C {lab_pin.sym} 2920 260 0 1 {name=l142 lab=vss}
T {narrow, light load on q2} 2880 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 260 0 0 {name=MC4b
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3170 230 0 1 {name=l143 lab=hold4}
C {lab_pin.sym} 3130 260 0 0 {name=l144 lab=q2p}
C {lab_pin.sym} 3170 290 0 1 {name=l145 lab=tail4}
C {lab_pin.sym} 3170 260 0 1 {name=l146 lab=vss}
T {narrow, light load on q2} 3130 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 420 0 0 {name=MT4
l=0.3u
w=9u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 390 0 1 {name=l147 lab=tail4}
C {lab_pin.sym} 2380 420 0 0 {name=l148 lab=nbias}
C {lab_pin.sym} 2420 450 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2420 420 0 1 {name=l150 lab=vss}
T {1:4.5 of M4, ~77 uA} 2380 465 0 0 0.2 0.2 {}
T {CML to CMOS} 3500 -590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -500 0 0 {name=MP1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3520 -530 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 3480 -500 0 0 {name=l152 lab=mir}
C {lab_pin.sym} 3520 -470 0 1 {name=l153 lab=mir}
C {lab_pin.sym} 3520 -500 0 1 {name=l154 lab=vdd}
T {mirror diode, mir ~0.61 V} 3480 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 -500 0 0 {name=MP2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3770 -530 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 3730 -500 0 0 {name=l156 lab=mir}
C {lab_pin.sym} 3770 -470 0 1 {name=l157 lab=conv}
C {lab_pin.sym} 3770 -500 0 1 {name=l158 lab=vdd}
T {mirror output} 3730 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -500 0 0 {name=MP3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4020 -530 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 3980 -500 0 0 {name=l160 lab=en}
C {lab_pin.sym} 4020 -470 0 1 {name=l161 lab=conv}
C {lab_pin.sym} 4020 -500 0 1 {name=l162 lab=vdd}
T {conv high when off} 3980 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -340 0 0 {name=MA1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3520 -370 0 1 {name=l163 lab=mir}
C {lab_pin.sym} 3480 -340 0 0 {name=l164 lab=q4p}
C {lab_pin.sym} 3520 -310 0 1 {name=l165 lab=conv_tail}
C {lab_pin.sym} 3520 -340 0 1 {name=l166 lab=vss}
T {full steering at 0.25 V} 3480 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 -340 0 0 {name=MA2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3770 -370 0 1 {name=l167 lab=conv}
C {lab_pin.sym} 3730 -340 0 0 {name=l168 lab=q4n}
C {lab_pin.sym} 3770 -310 0 1 {name=l169 lab=conv_tail}
C {lab_pin.sym} 3770 -340 0 1 {name=l170 lab=vss}
T {full steering at 0.25 V} 3730 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -340 0 0 {name=MA3
l=0.3u
w=9u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 -370 0 1 {name=l171 lab=conv_tail}
C {lab_pin.sym} 3980 -340 0 0 {name=l172 lab=nbias}
C {lab_pin.sym} 4020 -310 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 4020 -340 0 1 {name=l174 lab=vss}
T {1:4.5 of M4, ~88 uA} 3980 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -180 0 0 {name=MP4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3520 -210 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 3480 -180 0 0 {name=l176 lab=conv}
C {lab_pin.sym} 3520 -150 0 1 {name=l177 lab=ck1}
C {lab_pin.sym} 3520 -180 0 1 {name=l178 lab=vdd}
T {trip near conv centre} 3480 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 -180 0 0 {name=MN4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3770 -210 0 1 {name=l179 lab=ck1}
C {lab_pin.sym} 3730 -180 0 0 {name=l180 lab=conv}
C {lab_pin.sym} 3770 -150 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 3770 -180 0 1 {name=l182 lab=vss}
T {drives TSPC clock} 3730 -135 0 0 0.2 0.2 {}
T {TSPC divide-by-2, stage 1} 300 610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MS1a
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 670 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 280 700 0 0 {name=l184 lab=ck2}
C {lab_pin.sym} 320 730 0 1 {name=l185 lab=sa1}
C {lab_pin.sym} 320 700 0 1 {name=l186 lab=vdd}
T {1.2 GHz clock, margin at ss} 280 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 700 0 0 {name=MS1b
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 670 0 1 {name=l187 lab=sa1}
C {lab_pin.sym} 530 700 0 0 {name=l188 lab=ck1}
C {lab_pin.sym} 570 730 0 1 {name=l189 lab=a1}
C {lab_pin.sym} 570 700 0 1 {name=l190 lab=vdd}
T {} 530 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MS1c
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 670 0 1 {name=l191 lab=a1}
C {lab_pin.sym} 780 700 0 0 {name=l192 lab=ck2}
C {lab_pin.sym} 820 730 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 820 700 0 1 {name=l194 lab=vss}
T {} 780 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 700 0 0 {name=MS1d
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1070 670 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1030 700 0 0 {name=l196 lab=ck1}
C {lab_pin.sym} 1070 730 0 1 {name=l197 lab=b1}
C {lab_pin.sym} 1070 700 0 1 {name=l198 lab=vdd}
T {} 1030 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=MS1e
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 670 0 1 {name=l199 lab=b1}
C {lab_pin.sym} 1280 700 0 0 {name=l200 lab=a1}
C {lab_pin.sym} 1320 730 0 1 {name=l201 lab=sb1}
C {lab_pin.sym} 1320 700 0 1 {name=l202 lab=vss}
T {} 1280 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 860 0 0 {name=MS1f
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 830 0 1 {name=l203 lab=sb1}
C {lab_pin.sym} 280 860 0 0 {name=l204 lab=ck1}
C {lab_pin.sym} 320 890 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 320 860 0 1 {name=l206 lab=vss}
T {} 280 905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 860 0 0 {name=MS1g
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 570 830 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} 530 860 0 0 {name=l208 lab=b1}
C {lab_pin.sym} 570 890 0 1 {name=l209 lab=ck2}
C {lab_pin.sym} 570 860 0 1 {name=l210 lab=vdd}
T {} 530 905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 860 0 0 {name=MS1h
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 830 0 1 {name=l211 lab=ck2}
C {lab_pin.sym} 780 860 0 0 {name=l212 lab=ck1}
C {lab_pin.sym} 820 890 0 1 {name=l213 lab=sq1}
C {lab_pin.sym} 820 860 0 1 {name=l214 lab=vss}
T {} 780 905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 860 0 0 {name=MS1i
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1070 830 0 1 {name=l215 lab=sq1}
C {lab_pin.sym} 1030 860 0 0 {name=l216 lab=b1}
C {lab_pin.sym} 1070 890 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 1070 860 0 1 {name=l218 lab=vss}
T {} 1030 905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 860 0 0 {name=MS1j
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 830 0 1 {name=l219 lab=ck2}
C {lab_pin.sym} 1280 860 0 0 {name=l220 lab=en_n}
C {lab_pin.sym} 1320 890 0 1 {name=l221 lab=vss}
C {lab_pin.sym} 1320 860 0 1 {name=l222 lab=vss}
T {reset low, no float} 1280 905 0 0 0.2 0.2 {}
T {TSPC divide-by-2, stage 2} 1700 610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 700 0 0 {name=MS2a
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 670 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1680 700 0 0 {name=l224 lab=ck3}
C {lab_pin.sym} 1720 730 0 1 {name=l225 lab=sa2}
C {lab_pin.sym} 1720 700 0 1 {name=l226 lab=vdd}
T {as stage 1} 1680 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 700 0 0 {name=MS2b
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1970 670 0 1 {name=l227 lab=sa2}
C {lab_pin.sym} 1930 700 0 0 {name=l228 lab=ck2}
C {lab_pin.sym} 1970 730 0 1 {name=l229 lab=a2}
C {lab_pin.sym} 1970 700 0 1 {name=l230 lab=vdd}
T {} 1930 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 700 0 0 {name=MS2c
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 670 0 1 {name=l231 lab=a2}
C {lab_pin.sym} 2180 700 0 0 {name=l232 lab=ck3}
C {lab_pin.sym} 2220 730 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 2220 700 0 1 {name=l234 lab=vss}
T {} 2180 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 700 0 0 {name=MS2d
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2470 670 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 2430 700 0 0 {name=l236 lab=ck2}
C {lab_pin.sym} 2470 730 0 1 {name=l237 lab=b2}
C {lab_pin.sym} 2470 700 0 1 {name=l238 lab=vdd}
T {} 2430 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 700 0 0 {name=MS2e
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 670 0 1 {name=l239 lab=b2}
C {lab_pin.sym} 2680 700 0 0 {name=l240 lab=a2}
C {lab_pin.sym} 2720 730 0 1 {name=l241 lab=sb2}
C {lab_pin.sym} 2720 700 0 1 {name=l242 lab=vss}
T {} 2680 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 860 0 0 {name=MS2f
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 830 0 1 {name=l243 lab=sb2}
C {lab_pin.sym} 1680 860 0 0 {name=l244 lab=ck2}
C {lab_pin.sym} 1720 890 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 1720 860 0 1 {name=l246 lab=vss}
T {} 1680 905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 860 0 0 {name=MS2g
l=0.13u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1970 830 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 1930 860 0 0 {name=l248 lab=b2}
C {lab_pin.sym} 1970 890 0 1 {name=l249 lab=ck3}
C {lab_pin.sym} 1970 860 0 1 {name=l250 lab=vdd}
T {} 1930 905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 860 0 0 {name=MS2h
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 830 0 1 {name=l251 lab=ck3}
C {lab_pin.sym} 2180 860 0 0 {name=l252 lab=ck2}
C {lab_pin.sym} 2220 890 0 1 {name=l253 lab=sq2}
C {lab_pin.sym} 2220 860 0 1 {name=l254 lab=vss}
T {} 2180 905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 860 0 0 {name=MS2i
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2470 830 0 1 {name=l255 lab=sq2}
C {lab_pin.sym} 2430 860 0 0 {name=l256 lab=b2}
C {lab_pin.sym} 2470 890 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 2470 860 0 1 {name=l258 lab=vss}
T {} 2430 905 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 860 0 0 {name=MS2j
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2720 830 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 2680 860 0 0 {name=l260 lab=en}
C {lab_pin.sym} 2720 890 0 1 {name=l261 lab=ck3}
C {lab_pin.sym} 2720 860 0 1 {name=l262 lab=vdd}
T {reset high, divout low} 2680 905 0 0 0.2 0.2 {}
T {output driver} 3100 610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 700 0 0 {name=MO1
l=0.13u
w=2.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3120 670 0 1 {name=l263 lab=vdd}
C {lab_pin.sym} 3080 700 0 0 {name=l264 lab=ck3}
C {lab_pin.sym} 3120 730 0 1 {name=l265 lab=divout}
C {lab_pin.sym} 3120 700 0 1 {name=l266 lab=vdd}
T {135 ps rise at ss_hot} 3080 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 700 0 0 {name=MO2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3370 670 0 1 {name=l267 lab=divout}
C {lab_pin.sym} 3330 700 0 0 {name=l268 lab=ck3}
C {lab_pin.sym} 3370 730 0 1 {name=l269 lab=vss}
C {lab_pin.sym} 3370 700 0 1 {name=l270 lab=vss}
T {56 ps fall at ff_cold} 3330 745 0 0 0.2 0.2 {}
T {wire loads} 300 1110 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l271 lab=inp}
C {lab_pin.sym} 300 1230 0 0 {name=l272 lab=vss}
T {wire 3 fF} 280 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 550 1200 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 550 1170 0 0 {name=l273 lab=inn}
C {lab_pin.sym} 550 1230 0 0 {name=l274 lab=vss}
T {wire 3 fF} 530 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l275 lab=q1p}
C {lab_pin.sym} 800 1230 0 0 {name=l276 lab=vss}
T {wire 2 fF} 780 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 1200 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1050 1170 0 0 {name=l277 lab=q1n}
C {lab_pin.sym} 1050 1230 0 0 {name=l278 lab=vss}
T {wire 2 fF} 1030 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1200 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l279 lab=q2p}
C {lab_pin.sym} 1300 1230 0 0 {name=l280 lab=vss}
T {wire 2 fF} 1280 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1550 1200 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1550 1170 0 0 {name=l281 lab=q2n}
C {lab_pin.sym} 1550 1230 0 0 {name=l282 lab=vss}
T {wire 2 fF} 1530 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l283 lab=q3p}
C {lab_pin.sym} 1800 1230 0 0 {name=l284 lab=vss}
T {wire 2 fF} 1780 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2050 1200 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2050 1170 0 0 {name=l285 lab=q3n}
C {lab_pin.sym} 2050 1230 0 0 {name=l286 lab=vss}
T {wire 2 fF} 2030 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1360 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1330 0 0 {name=l287 lab=q4p}
C {lab_pin.sym} 300 1390 0 0 {name=l288 lab=vss}
T {wire 2 fF} 280 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 550 1360 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 550 1330 0 0 {name=l289 lab=q4n}
C {lab_pin.sym} 550 1390 0 0 {name=l290 lab=vss}
T {wire 2 fF} 530 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1360 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 1330 0 0 {name=l291 lab=conv}
C {lab_pin.sym} 800 1390 0 0 {name=l292 lab=vss}
T {wire 1 fF} 780 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 1360 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1050 1330 0 0 {name=l293 lab=ck1}
C {lab_pin.sym} 1050 1390 0 0 {name=l294 lab=vss}
T {wire 2 fF} 1030 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 1360 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1300 1330 0 0 {name=l295 lab=ck2}
C {lab_pin.sym} 1300 1390 0 0 {name=l296 lab=vss}
T {wire 1 fF} 1280 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1550 1360 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1550 1330 0 0 {name=l297 lab=ck3}
C {lab_pin.sym} 1550 1390 0 0 {name=l298 lab=vss}
T {wire 1 fF} 1530 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 1360 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 1330 0 0 {name=l299 lab=divout}
C {lab_pin.sym} 1800 1390 0 0 {name=l300 lab=vss}
T {wire 3 fF} 1780 1405 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2050 1360 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2050 1330 0 0 {name=l301 lab=nbias}
C {lab_pin.sym} 2050 1390 0 0 {name=l302 lab=vss}
T {wire 5 fF} 2030 1405 0 0 0.2 0.2 {}
