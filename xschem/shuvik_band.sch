v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {shuvik_band    3-bit switched MIM band array} 0 -1640 0 0 0.4 0.4 {}
T {a high bit adds 1, 2 or 4 units of 51 fF between dp and dn} 0 -1600 0 0 0.25 0.25 {}
T {An off unit holds sp and sn at 2/3 of vdd, not at vdd. The tank couples about 0.35 V onto them,
so this keeps the junctions reverse biased and the switch gate-to-drain voltage within 1.32 V at ff.
A unit that turns off recharges through the shared divider, and bit 2 takes about 60 ns to reach 90%
of its off bias at ss_hot. Wait that long after a code change before measuring frequency.} 300 -1500 0 0 0.22 0.22 {}
C {devices/iopin.sym} 20 -1440 0 0 {name=p1 lab=dp}
C {devices/iopin.sym} 20 -1410 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} 20 -1380 0 0 {name=p3 lab=b0}
C {devices/ipin.sym} 20 -1350 0 0 {name=p4 lab=b1}
C {devices/ipin.sym} 20 -1320 0 0 {name=p5 lab=b2}
C {devices/iopin.sym} 20 -1290 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 20 -1260 0 0 {name=p7 lab=vss}
C {devices/ipin.sym} 20 -1230 0 0 {name=p8 lab=vbn}
T {bit 0: inverter, gate driver, off-bias divider} 150 -1215 0 0 0.25 0.25 {}
T {2u, 10 mV drop at 10 uA} 150 -1180 0 0 0.2 0.2 {}
T {1u, light input load} 150 -945 0 0 0.2 0.2 {}
T {4u, 0.4 pF gates, 0.5 ns} 370 -1180 0 0 0.2 0.2 {}
T {2u, holds gates low} 370 -945 0 0 0.2 0.2 {}
T {40 kohm, vb at 2/3 vdd} 590 -1180 0 0 0.2 0.2 {}
T {80 kohm, 10 uA when off} 590 -945 0 0 0.2 0.2 {}
T {vb0 ~0.79 V off, 0 V on} 920 -1060 0 0 0.2 0.2 {}
T {nb0 1.2 V off, 0 V on} 920 -1035 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -1110 0 0 {name=MI0P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -1080 0 1 {name=l1 lab=nb0}
C {lab_pin.sym} 180 -1110 0 0 {name=l2 lab=b0}
C {lab_pin.sym} 220 -1140 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 220 -1110 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -990 0 0 {name=MI0N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -1020 0 1 {name=l5 lab=nb0}
C {lab_pin.sym} 180 -990 0 0 {name=l6 lab=b0}
C {lab_pin.sym} 220 -960 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 -990 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -1110 0 0 {name=MG0P
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 -1080 0 1 {name=l9 lab=g0}
C {lab_pin.sym} 400 -1110 0 0 {name=l10 lab=nb0}
C {lab_pin.sym} 440 -1140 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 440 -1110 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -990 0 0 {name=MG0N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -1020 0 1 {name=l13 lab=g0}
C {lab_pin.sym} 400 -990 0 0 {name=l14 lab=nb0}
C {lab_pin.sym} 440 -960 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 440 -990 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 640 -1110 0 0 {name=RT0
w=0.5e-6
l=77e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 640 -1140 0 1 {name=l17 lab=nb0}
C {lab_pin.sym} 640 -1080 0 1 {name=l18 lab=vb0}
C {sg13g2_pr/rppd.sym} 640 -990 0 0 {name=RB0
w=0.5e-6
l=154e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 640 -1020 0 1 {name=l19 lab=vb0}
C {lab_pin.sym} 640 -960 0 1 {name=l20 lab=divider_foot}
T {bit 1: inverter, gate driver, off-bias divider} 150 -915 0 0 0.25 0.25 {}
T {2u, 10 mV drop at 10 uA} 150 -880 0 0 0.2 0.2 {}
T {1u, light input load} 150 -645 0 0 0.2 0.2 {}
T {4u, 0.4 pF gates, 0.5 ns} 370 -880 0 0 0.2 0.2 {}
T {2u, holds gates low} 370 -645 0 0 0.2 0.2 {}
T {40 kohm, vb at 2/3 vdd} 590 -880 0 0 0.2 0.2 {}
T {80 kohm, 10 uA when off} 590 -645 0 0 0.2 0.2 {}
T {vb1 ~0.79 V off, 0 V on} 920 -760 0 0 0.2 0.2 {}
T {nb1 1.2 V off, 0 V on} 920 -735 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -810 0 0 {name=MI1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -780 0 1 {name=l25 lab=nb1}
C {lab_pin.sym} 180 -810 0 0 {name=l26 lab=b1}
C {lab_pin.sym} 220 -840 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 220 -810 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -690 0 0 {name=MI1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -720 0 1 {name=l29 lab=nb1}
C {lab_pin.sym} 180 -690 0 0 {name=l30 lab=b1}
C {lab_pin.sym} 220 -660 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 -690 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -810 0 0 {name=MG1P
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 -780 0 1 {name=l33 lab=g1}
C {lab_pin.sym} 400 -810 0 0 {name=l34 lab=nb1}
C {lab_pin.sym} 440 -840 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 440 -810 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -690 0 0 {name=MG1N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -720 0 1 {name=l37 lab=g1}
C {lab_pin.sym} 400 -690 0 0 {name=l38 lab=nb1}
C {lab_pin.sym} 440 -660 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 440 -690 0 1 {name=l40 lab=vss}
C {sg13g2_pr/rppd.sym} 640 -810 0 0 {name=RT1
w=0.5e-6
l=77e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 640 -840 0 1 {name=l41 lab=nb1}
C {lab_pin.sym} 640 -780 0 1 {name=l42 lab=vb1}
C {sg13g2_pr/rppd.sym} 640 -690 0 0 {name=RB1
w=0.5e-6
l=154e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 640 -720 0 1 {name=l43 lab=vb1}
C {lab_pin.sym} 640 -660 0 1 {name=l44 lab=divider_foot}
T {bit 2: inverter, gate driver, off-bias divider} 150 -615 0 0 0.25 0.25 {}
T {2u, 10 mV drop at 10 uA} 150 -580 0 0 0.2 0.2 {}
T {1u, light input load} 150 -345 0 0 0.2 0.2 {}
T {4u, 0.4 pF gates, 0.5 ns} 370 -580 0 0 0.2 0.2 {}
T {2u, holds gates low} 370 -345 0 0 0.2 0.2 {}
T {40 kohm, vb at 2/3 vdd} 590 -580 0 0 0.2 0.2 {}
T {80 kohm, 10 uA when off} 590 -345 0 0 0.2 0.2 {}
T {vb2 ~0.79 V off, 0 V on} 920 -460 0 0 0.2 0.2 {}
T {nb2 1.2 V off, 0 V on} 920 -435 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -510 0 0 {name=MI2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -480 0 1 {name=l49 lab=nb2}
C {lab_pin.sym} 180 -510 0 0 {name=l50 lab=b2}
C {lab_pin.sym} 220 -540 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 220 -510 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -390 0 0 {name=MI2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -420 0 1 {name=l53 lab=nb2}
C {lab_pin.sym} 180 -390 0 0 {name=l54 lab=b2}
C {lab_pin.sym} 220 -360 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 220 -390 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -510 0 0 {name=MG2P
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 -480 0 1 {name=l57 lab=g2}
C {lab_pin.sym} 400 -510 0 0 {name=l58 lab=nb2}
C {lab_pin.sym} 440 -540 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 440 -510 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -390 0 0 {name=MG2N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -420 0 1 {name=l61 lab=g2}
C {lab_pin.sym} 400 -390 0 0 {name=l62 lab=nb2}
C {lab_pin.sym} 440 -360 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 440 -390 0 1 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 640 -510 0 0 {name=RT2
w=0.5e-6
l=77e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 640 -540 0 1 {name=l65 lab=nb2}
C {lab_pin.sym} 640 -480 0 1 {name=l66 lab=vb2}
C {sg13g2_pr/rppd.sym} 640 -390 0 0 {name=RB2
w=0.5e-6
l=154e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 640 -420 0 1 {name=l67 lab=vb2}
C {lab_pin.sym} 640 -360 0 1 {name=l68 lab=divider_foot}
T {unit 1, bit 0} 1360 -1240 0 0 0.25 0.25 {}
T {134 fF, 51 fF step} 1370 -1185 0 0 0.2 0.2 {}
T {Ron 11 ohm, Q 57} 1445 -975 0 0 0.2 0.2 {}
T {sp, sn ~0.79 V off, 0 V on} 1445 -945 0 0 0.2 0.2 {}
T {1.3 mA peak when on} 1445 -920 0 0 0.2 0.2 {}
T {134 fF, 51 fF step} 1370 -752 0 0 0.2 0.2 {}
T {29 kohm, off Q 39} 1525 -1112 0 0 0.2 0.2 {}
T {29 kohm, off Q 39} 1525 -812 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -1100 0 0 {name=CP1
model=cap_cmim
w=9.0e-6
l=9.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 -1130 0 1 {name=l77 lab=dp}
C {lab_pin.sym} 1400 -1070 0 1 {name=l78 lab=sp1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -950 0 0 {name=MS1
l=0.13u
w=60u
ng=25
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1400 -980 0 1 {name=l79 lab=sp1}
C {lab_pin.sym} 1360 -950 0 0 {name=l80 lab=g0}
C {lab_pin.sym} 1400 -920 0 1 {name=l81 lab=sn1}
C {lab_pin.sym} 1400 -950 0 1 {name=l82 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -800 0 0 {name=CN1
model=cap_cmim
w=9.0e-6
l=9.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 -830 0 1 {name=l83 lab=dn}
C {lab_pin.sym} 1400 -770 0 1 {name=l84 lab=sn1}
C {sg13g2_pr/rppd.sym} 1510 -1100 0 0 {name=RP1
w=0.5e-6
l=57e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1510 -1130 0 1 {name=l85 lab=sp1}
C {lab_pin.sym} 1510 -1070 0 1 {name=l86 lab=vb0}
C {sg13g2_pr/rppd.sym} 1510 -800 0 0 {name=RN1
w=0.5e-6
l=57e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1510 -830 0 1 {name=l87 lab=sn1}
C {lab_pin.sym} 1510 -770 0 1 {name=l88 lab=vb0}
T {unit 2, bit 1} 1800 -1240 0 0 0.25 0.25 {}
T {134 fF, 51 fF step} 1810 -1185 0 0 0.2 0.2 {}
T {Ron 11 ohm, Q 57} 1885 -975 0 0 0.2 0.2 {}
T {sp, sn ~0.79 V off, 0 V on} 1885 -945 0 0 0.2 0.2 {}
T {1.3 mA peak when on} 1885 -920 0 0 0.2 0.2 {}
T {134 fF, 51 fF step} 1810 -752 0 0 0.2 0.2 {}
T {29 kohm, off Q 39} 1965 -1112 0 0 0.2 0.2 {}
T {29 kohm, off Q 39} 1965 -812 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1840 -1100 0 0 {name=CP2
model=cap_cmim
w=9.0e-6
l=9.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1840 -1130 0 1 {name=l93 lab=dp}
C {lab_pin.sym} 1840 -1070 0 1 {name=l94 lab=sp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -950 0 0 {name=MS2
l=0.13u
w=60u
ng=25
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1840 -980 0 1 {name=l95 lab=sp2}
C {lab_pin.sym} 1800 -950 0 0 {name=l96 lab=g1}
C {lab_pin.sym} 1840 -920 0 1 {name=l97 lab=sn2}
C {lab_pin.sym} 1840 -950 0 1 {name=l98 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1840 -800 0 0 {name=CN2
model=cap_cmim
w=9.0e-6
l=9.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1840 -830 0 1 {name=l99 lab=dn}
C {lab_pin.sym} 1840 -770 0 1 {name=l100 lab=sn2}
C {sg13g2_pr/rppd.sym} 1950 -1100 0 0 {name=RP2
w=0.5e-6
l=57e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1950 -1130 0 1 {name=l101 lab=sp2}
C {lab_pin.sym} 1950 -1070 0 1 {name=l102 lab=vb1}
C {sg13g2_pr/rppd.sym} 1950 -800 0 0 {name=RN2
w=0.5e-6
l=57e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1950 -830 0 1 {name=l103 lab=sn2}
C {lab_pin.sym} 1950 -770 0 1 {name=l104 lab=vb1}
T {unit 3, bit 1} 2240 -1240 0 0 0.25 0.25 {}
T {134 fF, 51 fF step} 2250 -1185 0 0 0.2 0.2 {}
T {Ron 11 ohm, Q 57} 2325 -975 0 0 0.2 0.2 {}
T {sp, sn ~0.79 V off, 0 V on} 2325 -945 0 0 0.2 0.2 {}
T {1.3 mA peak when on} 2325 -920 0 0 0.2 0.2 {}
T {134 fF, 51 fF step} 2250 -752 0 0 0.2 0.2 {}
T {29 kohm, off Q 39} 2405 -1112 0 0 0.2 0.2 {}
T {29 kohm, off Q 39} 2405 -812 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2280 -1100 0 0 {name=CP3
model=cap_cmim
w=9.0e-6
l=9.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2280 -1130 0 1 {name=l109 lab=dp}
C {lab_pin.sym} 2280 -1070 0 1 {name=l110 lab=sp3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 -950 0 0 {name=MS3
l=0.13u
w=60u
ng=25
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2280 -980 0 1 {name=l111 lab=sp3}
C {lab_pin.sym} 2240 -950 0 0 {name=l112 lab=g1}
C {lab_pin.sym} 2280 -920 0 1 {name=l113 lab=sn3}
C {lab_pin.sym} 2280 -950 0 1 {name=l114 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2280 -800 0 0 {name=CN3
model=cap_cmim
w=9.0e-6
l=9.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2280 -830 0 1 {name=l115 lab=dn}
C {lab_pin.sym} 2280 -770 0 1 {name=l116 lab=sn3}
C {sg13g2_pr/rppd.sym} 2390 -1100 0 0 {name=RP3
w=0.5e-6
l=57e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2390 -1130 0 1 {name=l117 lab=sp3}
C {lab_pin.sym} 2390 -1070 0 1 {name=l118 lab=vb1}
C {sg13g2_pr/rppd.sym} 2390 -800 0 0 {name=RN3
w=0.5e-6
l=57e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2390 -830 0 1 {name=l119 lab=sn3}
C {lab_pin.sym} 2390 -770 0 1 {name=l120 lab=vb1}
T {unit 4, bit 2} 2680 -1240 0 0 0.25 0.25 {}
T {134 fF, 51 fF step} 2690 -1185 0 0 0.2 0.2 {}
T {Ron 11 ohm, Q 57} 2765 -975 0 0 0.2 0.2 {}
T {sp, sn ~0.79 V off, 0 V on} 2765 -945 0 0 0.2 0.2 {}
T {1.3 mA peak when on} 2765 -920 0 0 0.2 0.2 {}
T {134 fF, 51 fF step} 2690 -752 0 0 0.2 0.2 {}
T {29 kohm, off Q 39} 2845 -1112 0 0 0.2 0.2 {}
T {29 kohm, off Q 39} 2845 -812 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2720 -1100 0 0 {name=CP4
model=cap_cmim
w=9.0e-6
l=9.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2720 -1130 0 1 {name=l125 lab=dp}
C {lab_pin.sym} 2720 -1070 0 1 {name=l126 lab=sp4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -950 0 0 {name=MS4
l=0.13u
w=60u
ng=25
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 -980 0 1 {name=l127 lab=sp4}
C {lab_pin.sym} 2680 -950 0 0 {name=l128 lab=g2}
C {lab_pin.sym} 2720 -920 0 1 {name=l129 lab=sn4}
C {lab_pin.sym} 2720 -950 0 1 {name=l130 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2720 -800 0 0 {name=CN4
model=cap_cmim
w=9.0e-6
l=9.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2720 -830 0 1 {name=l131 lab=dn}
C {lab_pin.sym} 2720 -770 0 1 {name=l132 lab=sn4}
C {sg13g2_pr/rppd.sym} 2830 -1100 0 0 {name=RP4
w=0.5e-6
l=57e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2830 -1130 0 1 {name=l133 lab=sp4}
C {lab_pin.sym} 2830 -1070 0 1 {name=l134 lab=vb2}
C {sg13g2_pr/rppd.sym} 2830 -800 0 0 {name=RN4
w=0.5e-6
l=57e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2830 -830 0 1 {name=l135 lab=sn4}
C {lab_pin.sym} 2830 -770 0 1 {name=l136 lab=vb2}
T {unit 5, bit 2} 3120 -1240 0 0 0.25 0.25 {}
T {134 fF, 51 fF step} 3130 -1185 0 0 0.2 0.2 {}
T {Ron 11 ohm, Q 57} 3205 -975 0 0 0.2 0.2 {}
T {sp, sn ~0.79 V off, 0 V on} 3205 -945 0 0 0.2 0.2 {}
T {1.3 mA peak when on} 3205 -920 0 0 0.2 0.2 {}
T {134 fF, 51 fF step} 3130 -752 0 0 0.2 0.2 {}
T {29 kohm, off Q 39} 3285 -1112 0 0 0.2 0.2 {}
T {29 kohm, off Q 39} 3285 -812 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3160 -1100 0 0 {name=CP5
model=cap_cmim
w=9.0e-6
l=9.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3160 -1130 0 1 {name=l141 lab=dp}
C {lab_pin.sym} 3160 -1070 0 1 {name=l142 lab=sp5}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 -950 0 0 {name=MS5
l=0.13u
w=60u
ng=25
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3160 -980 0 1 {name=l143 lab=sp5}
C {lab_pin.sym} 3120 -950 0 0 {name=l144 lab=g2}
C {lab_pin.sym} 3160 -920 0 1 {name=l145 lab=sn5}
C {lab_pin.sym} 3160 -950 0 1 {name=l146 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3160 -800 0 0 {name=CN5
model=cap_cmim
w=9.0e-6
l=9.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3160 -830 0 1 {name=l147 lab=dn}
C {lab_pin.sym} 3160 -770 0 1 {name=l148 lab=sn5}
C {sg13g2_pr/rppd.sym} 3270 -1100 0 0 {name=RP5
w=0.5e-6
l=57e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3270 -1130 0 1 {name=l149 lab=sp5}
C {lab_pin.sym} 3270 -1070 0 1 {name=l150 lab=vb2}
C {sg13g2_pr/rppd.sym} 3270 -800 0 0 {name=RN5
w=0.5e-6
l=57e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3270 -830 0 1 {name=l151 lab=sn5}
C {lab_pin.sym} 3270 -770 0 1 {name=l152 lab=vb2}
T {unit 6, bit 2} 3560 -1240 0 0 0.25 0.25 {}
T {134 fF, 51 fF step} 3570 -1185 0 0 0.2 0.2 {}
T {Ron 11 ohm, Q 57} 3645 -975 0 0 0.2 0.2 {}
T {sp, sn ~0.79 V off, 0 V on} 3645 -945 0 0 0.2 0.2 {}
T {1.3 mA peak when on} 3645 -920 0 0 0.2 0.2 {}
T {134 fF, 51 fF step} 3570 -752 0 0 0.2 0.2 {}
T {29 kohm, off Q 39} 3725 -1112 0 0 0.2 0.2 {}
T {29 kohm, off Q 39} 3725 -812 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -1100 0 0 {name=CP6
model=cap_cmim
w=9.0e-6
l=9.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3600 -1130 0 1 {name=l157 lab=dp}
C {lab_pin.sym} 3600 -1070 0 1 {name=l158 lab=sp6}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 -950 0 0 {name=MS6
l=0.13u
w=60u
ng=25
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3600 -980 0 1 {name=l159 lab=sp6}
C {lab_pin.sym} 3560 -950 0 0 {name=l160 lab=g2}
C {lab_pin.sym} 3600 -920 0 1 {name=l161 lab=sn6}
C {lab_pin.sym} 3600 -950 0 1 {name=l162 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3600 -800 0 0 {name=CN6
model=cap_cmim
w=9.0e-6
l=9.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3600 -830 0 1 {name=l163 lab=dn}
C {lab_pin.sym} 3600 -770 0 1 {name=l164 lab=sn6}
C {sg13g2_pr/rppd.sym} 3710 -1100 0 0 {name=RP6
w=0.5e-6
l=57e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3710 -1130 0 1 {name=l165 lab=sp6}
C {lab_pin.sym} 3710 -1070 0 1 {name=l166 lab=vb2}
C {sg13g2_pr/rppd.sym} 3710 -800 0 0 {name=RN6
w=0.5e-6
l=57e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3710 -830 0 1 {name=l167 lab=sn6}
C {lab_pin.sym} 3710 -770 0 1 {name=l168 lab=vb2}
T {unit 7, bit 2} 4000 -1240 0 0 0.25 0.25 {}
T {134 fF, 51 fF step} 4010 -1185 0 0 0.2 0.2 {}
T {Ron 11 ohm, Q 57} 4085 -975 0 0 0.2 0.2 {}
T {sp, sn ~0.79 V off, 0 V on} 4085 -945 0 0 0.2 0.2 {}
T {1.3 mA peak when on} 4085 -920 0 0 0.2 0.2 {}
T {134 fF, 51 fF step} 4010 -752 0 0 0.2 0.2 {}
T {29 kohm, off Q 39} 4165 -1112 0 0 0.2 0.2 {}
T {29 kohm, off Q 39} 4165 -812 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4040 -1100 0 0 {name=CP7
model=cap_cmim
w=9.0e-6
l=9.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 4040 -1130 0 1 {name=l173 lab=dp}
C {lab_pin.sym} 4040 -1070 0 1 {name=l174 lab=sp7}
C {sg13g2_pr/sg13_lv_nmos.sym} 4020 -950 0 0 {name=MS7
l=0.13u
w=60u
ng=25
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4040 -980 0 1 {name=l175 lab=sp7}
C {lab_pin.sym} 4000 -950 0 0 {name=l176 lab=g2}
C {lab_pin.sym} 4040 -920 0 1 {name=l177 lab=sn7}
C {lab_pin.sym} 4040 -950 0 1 {name=l178 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4040 -800 0 0 {name=CN7
model=cap_cmim
w=9.0e-6
l=9.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 4040 -830 0 1 {name=l179 lab=dn}
C {lab_pin.sym} 4040 -770 0 1 {name=l180 lab=sn7}
C {sg13g2_pr/rppd.sym} 4150 -1100 0 0 {name=RP7
w=0.5e-6
l=57e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4150 -1130 0 1 {name=l181 lab=sp7}
C {lab_pin.sym} 4150 -1070 0 1 {name=l182 lab=vb2}
C {sg13g2_pr/rppd.sym} 4150 -800 0 0 {name=RN7
w=0.5e-6
l=57e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4150 -830 0 1 {name=l183 lab=sn7}
C {lab_pin.sym} 4150 -770 0 1 {name=l184 lab=vb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -180 0 0 {name=MF
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -210 0 1 {name=l300 lab=divider_foot}
C {lab_pin.sym} 620 -180 0 0 {name=l301 lab=vbn}
C {lab_pin.sym} 660 -150 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 660 -180 0 1 {name=l303 lab=vss}
T {divider foot, off without iref, 18 mV at 30 uA} 700 -160 0 0 0.2 0.2 {}
