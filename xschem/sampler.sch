v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 20 760 0 0 {name=p1 lab=VIN}
C {opin.sym} 2650 760 0 0 {name=p2 lab=VOUT}
C {ipin.sym} 20 160 0 0 {name=p3 lab=SAMPLE}
C {ipin.sym} 1505 960 0 0 {name=p4 lab=VCM}
C {iopin.sym} -60 0 0 1 {name=p5 lab=VDDA}
C {iopin.sym} -60 1000 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 100 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 220 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 340 0 0 {name=M21 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 340 0 0 {name=C1 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 100 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 560 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 260 0 1 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 100 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 1 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 400 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 560 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 820 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 940 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 740 1 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 740 3 1 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 740 3 1 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 740 3 1 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 900 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 900 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1605 900 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock phases} 0 -60 0 0 0.3 0.3 {}
T {boost capacitor and its charge path} 840 -60 0 0 0.3 0.3 {}
T {gate boost} 1300 -60 0 0 0.3 0.3 {}
T {T-switch} 1420 680 0 0 0.3 0.3 {}
T {gate discharge} 2620 700 0 0 0.3 0.3 {}
T {twice the other inverters,
HOLD starts the gate discharge} 40 305 0 0 0.2 0.2 {}
T {two stages after HOLD,
so the resets follow
the switches} 660 60 0 0 0.2 0.2 {}
T {slow fall of HOLD_LATE keeps BOOST_BOTTOM
grounded until M13 conducts. Below M6, so
its gate area cannot kick HOLD_LATE} 605 325 0 0 0.2 0.2 {}
T {well on BOOST_TOP because it rises to VDDA + VIN} 980 90 0 0 0.2 0.2 {}
T {0.4 pF, gate boost about 0.98 VDDA} 1010 400 0 0 0.2 0.2 {}
T {wide, holds BOOST_BOTTOM
while GATE draws its charge} 1030 608 0 0 0.2 0.2 {}
T {shares the BOOST_TOP well with M7,
the only wells off VDDA} 1130 140 0 0 0.2 0.2 {}
T {starts the boost
while GATE is still low} 1490 315 0 0 0.2 0.2 {}
T {lifts the capacitor onto VIN} 1210 660 0 0 0.2 0.2 {}
T {cascode keeps VDS below 1.32 V
while GATE is at VDDA + VIN} 2880 800 0 0 0.2 0.2 {}
T {minimum L, because this NMOS leaks more
when longer. Its leakage goes to VCM} 1180 1010 0 0 0.2 0.2 {}
T {middle node to VCM in hold,
takes the input-side leakage} 1560 960 0 0 0.2 0.2 {}
T {three in series cut the hold leakage to
about 50 pA at ff_hot, a quarter of one device} 1880 1010 0 0 0.2 0.2 {}
T {dummy takes back the channel charge that the stack
dumps at turn-off, so STACK stays above VSS at VIN = 0} 2300 1010 0 0 0.2 0.2 {}
N 1000 200 1100 200 {}
N 1000 310 1000 200 {}
N 1000 370 1000 480 {}
N 1000 480 1200 480 {}
N 1000 530 1000 480 {}
N 1000 560 1000 590 {}
N 1100 200 1320 200 {}
N 1140 560 1140 640 {}
N 1140 640 1320 640 {}
N 1160 560 1140 560 {}
N 120 100 120 70 {}
N 120 130 120 160 {}
N 120 160 120 190 {}
N 120 160 200 160 {}
N 120 220 120 250 {}
N 120 70 120 0 {}
N 1200 480 1380 480 {}
N 1200 530 1200 480 {}
N 1200 590 1200 760 {}
N 1200 760 1370 760 {}
N 1320 230 1320 200 {}
N 1320 260 1320 230 {}
N 1320 290 1320 640 {}
N 1320 640 1400 640 {}
N 1380 480 1480 480 {}
N 1400 640 1740 640 {}
N 1400 720 1400 640 {}
N 1430 760 1625 760 {}
N 1480 100 1480 70 {}
N 1480 130 1480 260 {}
N 1480 260 1360 260 {}
N 1480 260 1480 300 {}
N 1480 300 1480 370 {}
N 1480 300 1680 300 {}
N 1480 430 1480 480 {}
N 1480 480 1680 480 {}
N 1480 70 1480 0 {}
N 1625 870 1625 760 {}
N 1625 930 1625 960 {}
N 1625 960 1505 960 {}
N 1680 300 1680 370 {}
N 1680 300 1780 300 {}
N 1680 430 1680 480 {}
N 1720 400 1740 400 {}
N 1740 400 1740 640 {}
N 1740 640 1850 640 {}
N 1850 640 2150 640 {}
N 1850 720 1850 640 {}
N 1880 760 2000 760 {}
N 20 160 80 160 {}
N 20 760 1200 760 {}
N 200 160 280 160 {}
N 2150 640 2450 640 {}
N 2150 720 2150 640 {}
N 2180 760 2300 760 {}
N 2450 640 2800 640 {}
N 2450 720 2450 640 {}
N 2480 760 2570 760 {}
N 2570 760 2650 760 {}
N 280 100 280 160 {}
N 280 160 280 220 {}
N 320 100 320 70 {}
N 320 130 320 160 {}
N 320 160 320 190 {}
N 320 160 400 160 {}
N 320 220 320 250 {}
N 320 70 320 0 {}
N 400 160 480 160 {}
N 480 100 480 160 {}
N 480 160 480 220 {}
N 520 100 520 70 {}
N 520 130 520 160 {}
N 520 160 520 190 {}
N 520 160 620 160 {}
N 520 250 520 310 {}
N 520 340 520 370 {}
N 520 70 520 0 {}
N 80 100 80 160 {}
N 80 160 80 220 {}
N 840 100 840 400 {}
N 840 400 780 400 {}
N 840 400 840 640 {}
N 840 640 1140 640 {}
N 860 100 840 100 {}
N 900 100 900 130 {}
N 900 130 900 200 {}
N 900 200 1000 200 {}
N 900 70 900 0 {}
N 2000 870 2000 760 {}
N 2000 930 2000 960 {}
N 2000 960 2100 960 {}
N 2100 960 2100 760 {}
N 2300 870 2300 760 {}
N 2300 930 2300 960 {}
N 2300 960 2400 960 {}
N 2400 960 2400 760 {}
N 2000 760 2100 760 {}
N 2100 760 2120 760 {}
N 2300 760 2400 760 {}
N 2400 760 2420 760 {}
N 1625 760 1725 760 {}
N 1725 760 1820 760 {}
N 2800 640 2800 790 {}
N 2800 850 2800 880 {}
N 2800 880 2800 910 {}
N 2800 880 2840 880 {}
N 2800 940 2800 970 {}
N -60 0 120 0 {}
N 120 0 320 0 {}
N 320 0 520 0 {}
N 520 0 900 0 {}
N 900 0 1480 0 {}
C {lab_wire.sym} 200 160 0 1 {name=l1 lab=HOLD}
C {lab_wire.sym} 400 160 0 1 {name=l2 lab=TRACK}
C {lab_wire.sym} 620 160 0 1 {name=l3 lab=HOLD_LATE}
C {lab_pin.sym} 480 340 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 120 250 1 1 {name=l8 lab=VSS}
C {lab_pin.sym} 320 250 1 1 {name=l9 lab=VSS}
C {lab_pin.sym} 520 370 1 1 {name=l10 lab=VSS}
C {lab_pin.sym} 520 220 0 1 {name=l11 lab=VSS}
C {lab_wire.sym} 1100 200 0 1 {name=l12 lab=BOOST_TOP}
C {lab_wire.sym} 780 400 0 0 {name=l15 lab=GATE}
C {lab_pin.sym} 1440 100 0 0 {name=l16 lab=TRACK}
C {lab_wire.sym} 1780 300 0 1 {name=l17 lab=PGATE}
C {lab_pin.sym} 1440 400 0 0 {name=l19 lab=TRACK}
C {lab_wire.sym} 1380 480 0 1 {name=l20 lab=BOOST_BOTTOM}
C {lab_pin.sym} 960 560 0 0 {name=l22 lab=HOLD_LATE}
C {lab_pin.sym} 1000 590 1 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1680 400 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1480 400 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1200 560 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1400 760 1 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1850 760 1 1 {name=l28 lab=VSS}
C {lab_pin.sym} 2150 760 1 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2450 760 1 1 {name=l30 lab=VSS}
C {lab_wire.sym} 1625 760 0 1 {name=l31 lab=MID}
C {lab_wire.sym} 2000 760 0 1 {name=l32 lab=STACK1}
C {lab_wire.sym} 2300 760 0 1 {name=l33 lab=STACK2}
C {lab_pin.sym} 1585 900 0 0 {name=l35 lab=HOLD_LATE}
C {lab_pin.sym} 1625 900 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1960 900 0 0 {name=l37 lab=HOLD_LATE}
C {lab_pin.sym} 2000 900 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 2260 900 0 0 {name=l39 lab=HOLD_LATE}
C {lab_pin.sym} 2300 900 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 2760 820 0 0 {name=l42 lab=VDDA}
C {lab_wire.sym} 2840 880 0 1 {name=l43 lab=GATE_LOW}
C {lab_pin.sym} 2760 940 0 0 {name=l44 lab=HOLD}
C {lab_pin.sym} 2800 970 1 1 {name=l45 lab=VSS}
C {lab_pin.sym} 2800 820 0 1 {name=l46 lab=VSS}
C {lab_wire.sym} 2800 640 0 1 {name=l47 lab=GATE}
