v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {shuvik_tail    filtered cascode PMOS tail with enable} 0 -860 0 0 0.4 0.4 {}
T {3.4 mA into tap from a 1:34 mirror of iref, vbn for the buffer tail} 0 -820 0 0 0.25 0.25 {}
T {Enable steers the 4.0 mA between tap (M4) and the dummy load (M5, M6) instead of cutting it.
A cut mirror falls into triode at Vds = 0, and at enable its channel charge kicks the 2 us filter
by 3 to 4 mV, which holds the tail up to 2.2% high for microseconds. Steered, M3 never leaves saturation.
M6 copies the pair so that mirror_drain sits at the same level in both states.
The cascode gates dump about 0.27 pC into cascode_bias at enable. C4 takes it back on the falling
edge of en_late, and the 38 pF reservoir (M15 to M18) holds the rest below 2 mV.
The reference is a bare diode. Its earlier cascode took its gate from cascode_bias, which M14
pulls towards vdd once iref is removed; when iref returned the cascode stayed off and the pin
latched the tail at 21 mA. The sink branch lost its cascode for the same reason: gated from
cascode_bias, it kept M13 off and cascode_bias at vdd after iref returned. M1 now sits at Vds = Vgs, 0.64 V against M3's 0.38 V, which sets the
tail 1.9% below the cascoded ratio at tt and holds it within 1.7% over the corners.} 1200 -820 0 0 0.22 0.22 {}
C {devices/iopin.sym} 20 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 20 -670 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 20 -640 0 0 {name=p3 lab=iref}
C {devices/iopin.sym} 20 -610 0 0 {name=p4 lab=en}
C {devices/iopin.sym} 20 -580 0 0 {name=p5 lab=tap}
C {devices/iopin.sym} 20 -550 0 0 {name=p6 lab=vbn}
T {reference and filter} 100 -520 0 0 0.3 0.3 {}
T {tail and steering} 500 -520 0 0 0.3 0.3 {}
T {vbn and sink bias branches} 1300 -520 0 0 0.3 0.3 {}
T {cascode bias and reservoir} 1900 -520 0 0 0.3 0.3 {}
T {enable chain and cascode gate drivers} 100 120 0 0 0.3 0.3 {}
T {10 x 7u at 1.3u, 1:34 to M3} 40 -480 0 0 0.2 0.2 {}
T {no cascode: the diode restarts from any state} 40 -320 0 0 0.2 0.2 {}
T {iref ~0.64 V, 100 uA} 240 -215 0 0 0.2 0.2 {}
T {410 kohm, RC 4 us, 40 kHz} 40 -160 0 0 0.2 0.2 {}
T {2 x 5 pF to vdd} 290 -160 0 0 0.2 0.2 {}
T {filtered ~0.56 V} 290 -30 0 0 0.2 0.2 {}
T {340 x 7u at 1.3u, 3.4 mA, pair stress at ss} 440 -480 0 0 0.2 0.2 {}
T {mirror_drain ~0.94 V} 640 -345 0 0 0.2 0.2 {}
T {main cascode, on with en} 440 -320 0 0 0.2 0.2 {}
T {tap ~0.59 V, 3.4 mA} 640 -215 0 0 0.2 0.2 {}
T {dummy cascode, on without en} 740 -320 0 0 0.2 0.2 {}
T {3 pF, 2nd harmonic and CM} 480 -160 0 0 0.2 0.2 {}
T {pair replica, dummy at tap level} 740 -160 0 0 0.2 0.2 {}
T {50 uA} 1240 -480 0 0 0.2 0.2 {}
T {Vds matched to M3} 1240 -320 0 0 0.2 0.2 {}
T {vbn ~0.56 V, 1:36 to buffer tail} 1240 -160 0 0 0.2 0.2 {}
T {25 uA} 1540 -480 0 0 0.2 0.2 {}
T {no cascode: cascode_bias follows filtered from any state} 1540 -320 0 0 0.2 0.2 {}
T {sink diode} 1540 -160 0 0 0.2 0.2 {}
T {25 uA into M14} 1840 -160 0 0 0.2 0.2 {}
T {1.2u at 1u, low 1/f on cascode_bias} 1840 -480 0 0 0.2 0.2 {}
T {cascode_bias ~0.31 V} 2040 -345 0 0 0.2 0.2 {}
T {reservoir, 4 x 9.6 pF MOS} 2200 -480 0 0 0.2 0.2 {}
T {0.22 pF charge return} 2140 -160 0 0 0.2 0.2 {}
T {light load on en} 40 140 0 0 0.2 0.2 {}
T {drives M25, M26} 340 140 0 0 0.2 0.2 {}
T {drives M27, M28, C4} 640 140 0 0 0.2 0.2 {}
T {weak pull-up, off is slow} 940 140 0 0 0.2 0.2 {}
T {20u, gate settles in 0.3 ns} 940 420 0 0 0.2 0.2 {}
T {weak pull-up} 1240 140 0 0 0.2 0.2 {}
T {10u to cascode_bias} 1240 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -420 0 0 {name=M1
l=1.3u
w=70u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -390 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 180 -420 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 220 -450 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -420 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=R1
w=0.5e-6
l=800e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -130 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 200 -70 0 0 {name=l10 lab=filtered}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C1
model=cap_cmim
w=58.0e-6
l=58.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l11 lab=filtered}
C {lab_pin.sym} 300 -70 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=C2
model=cap_cmim
w=58.0e-6
l=58.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l13 lab=filtered}
C {lab_pin.sym} 400 -70 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -420 0 0 {name=M3
l=1.3u
w=2380u
ng=340
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -390 0 1 {name=l15 lab=mirror_drain}
C {lab_pin.sym} 580 -420 0 0 {name=l16 lab=filtered}
C {lab_pin.sym} 620 -450 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 620 -420 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -260 0 0 {name=M4
l=0.13u
w=280u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -230 0 1 {name=l19 lab=tap}
C {lab_pin.sym} 580 -260 0 0 {name=l20 lab=cascode_gate}
C {lab_pin.sym} 620 -290 0 1 {name=l21 lab=mirror_drain}
C {lab_pin.sym} 620 -260 0 1 {name=l22 lab=mirror_drain}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -260 0 0 {name=M5
l=0.13u
w=280u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -230 0 1 {name=l23 lab=dummy_drain}
C {lab_pin.sym} 880 -260 0 0 {name=l24 lab=dummy_gate}
C {lab_pin.sym} 920 -290 0 1 {name=l25 lab=mirror_drain}
C {lab_pin.sym} 920 -260 0 1 {name=l26 lab=mirror_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=M6
l=0.13u
w=200u
ng=100
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -130 0 1 {name=l27 lab=dummy_drain}
C {lab_pin.sym} 880 -100 0 0 {name=l28 lab=dummy_drain}
C {lab_pin.sym} 920 -70 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 920 -100 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C3
model=cap_cmim
w=45.0e-6
l=45.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l31 lab=tap}
C {lab_pin.sym} 600 -70 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -420 0 0 {name=M7
l=1.3u
w=35u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -390 0 1 {name=l33 lab=vbn_drain}
C {lab_pin.sym} 1380 -420 0 0 {name=l34 lab=filtered}
C {lab_pin.sym} 1420 -450 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1420 -420 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -260 0 0 {name=M8
l=0.13u
w=3.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -230 0 1 {name=l37 lab=vbn}
C {lab_pin.sym} 1380 -260 0 0 {name=l38 lab=cascode_bias}
C {lab_pin.sym} 1420 -290 0 1 {name=l39 lab=vbn_drain}
C {lab_pin.sym} 1420 -260 0 1 {name=l40 lab=vbn_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=M9
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -130 0 1 {name=l41 lab=vbn}
C {lab_pin.sym} 1380 -100 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1420 -70 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1420 -100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -420 0 0 {name=M10
l=1.3u
w=17.5u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -390 0 1 {name=l45 lab=sink_bias}
C {lab_pin.sym} 1680 -420 0 0 {name=l46 lab=filtered}
C {lab_pin.sym} 1720 -450 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1720 -420 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -100 0 0 {name=M12
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -130 0 1 {name=l53 lab=sink_bias}
C {lab_pin.sym} 1680 -100 0 0 {name=l54 lab=sink_bias}
C {lab_pin.sym} 1720 -70 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1720 -100 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=M13
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -130 0 1 {name=l57 lab=cascode_bias}
C {lab_pin.sym} 1980 -100 0 0 {name=l58 lab=sink_bias}
C {lab_pin.sym} 2020 -70 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2020 -100 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -420 0 0 {name=M14
l=1u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 -390 0 1 {name=l61 lab=cascode_bias}
C {lab_pin.sym} 1980 -420 0 0 {name=l62 lab=cascode_bias}
C {lab_pin.sym} 2020 -450 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2020 -420 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -420 0 0 {name=M15
l=2u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 -390 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2280 -420 0 0 {name=l66 lab=cascode_bias}
C {lab_pin.sym} 2320 -450 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2320 -420 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -420 0 0 {name=M16
l=2u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -390 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2580 -420 0 0 {name=l70 lab=cascode_bias}
C {lab_pin.sym} 2620 -450 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2620 -420 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -260 0 0 {name=M17
l=2u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 -230 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2280 -260 0 0 {name=l74 lab=cascode_bias}
C {lab_pin.sym} 2320 -290 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2320 -260 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -260 0 0 {name=M18
l=2u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -230 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2580 -260 0 0 {name=l78 lab=cascode_bias}
C {lab_pin.sym} 2620 -290 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2620 -260 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2300 -100 0 0 {name=C4
model=cap_cmim
w=12.0e-6
l=12.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2300 -130 0 0 {name=l81 lab=cascode_bias}
C {lab_pin.sym} 2300 -70 0 0 {name=l82 lab=en_late}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M19
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 230 0 1 {name=l95 lab=en_n}
C {lab_pin.sym} 180 200 0 0 {name=l96 lab=en}
C {lab_pin.sym} 220 170 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 220 200 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M20
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 1 {name=l99 lab=en_n}
C {lab_pin.sym} 180 360 0 0 {name=l100 lab=en}
C {lab_pin.sym} 220 390 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 220 360 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=M21
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 230 0 1 {name=l103 lab=en_buf}
C {lab_pin.sym} 480 200 0 0 {name=l104 lab=en_n}
C {lab_pin.sym} 520 170 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 520 200 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 360 0 0 {name=M22
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 330 0 1 {name=l107 lab=en_buf}
C {lab_pin.sym} 480 360 0 0 {name=l108 lab=en_n}
C {lab_pin.sym} 520 390 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 520 360 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M23
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 230 0 1 {name=l111 lab=en_late}
C {lab_pin.sym} 780 200 0 0 {name=l112 lab=en_buf}
C {lab_pin.sym} 820 170 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 820 200 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 360 0 0 {name=M24
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 330 0 1 {name=l115 lab=en_late}
C {lab_pin.sym} 780 360 0 0 {name=l116 lab=en_buf}
C {lab_pin.sym} 820 390 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 820 360 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=M25
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 230 0 1 {name=l119 lab=cascode_gate}
C {lab_pin.sym} 1080 200 0 0 {name=l120 lab=en_buf}
C {lab_pin.sym} 1120 170 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1120 200 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 360 0 0 {name=M26
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 330 0 1 {name=l123 lab=cascode_gate}
C {lab_pin.sym} 1080 360 0 0 {name=l124 lab=en_buf}
C {lab_pin.sym} 1120 390 0 1 {name=l125 lab=cascode_bias}
C {lab_pin.sym} 1120 360 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M27
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 230 0 1 {name=l127 lab=dummy_gate}
C {lab_pin.sym} 1380 200 0 0 {name=l128 lab=en_late}
C {lab_pin.sym} 1420 170 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1420 200 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 360 0 0 {name=M28
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 330 0 1 {name=l131 lab=dummy_gate}
C {lab_pin.sym} 1380 360 0 0 {name=l132 lab=en_late}
C {lab_pin.sym} 1420 390 0 1 {name=l133 lab=cascode_bias}
C {lab_pin.sym} 1420 360 0 1 {name=l134 lab=vss}
