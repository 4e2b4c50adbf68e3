v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {opin.sym} -400 -270 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=SAMPLE}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=VCM}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
T {clock phases} -120 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=SAMPLE}
C {lab_pin.sym} 20 -300 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=HOLD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=SAMPLE}
C {lab_pin.sym} 20 -200 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=HOLD}
C {lab_pin.sym} 20 -170 0 1 {name=l8 lab=VSS}
T {twice the other inverters, HOLD starts the gate discharge} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -300 0 0 {name=l9 lab=HOLD}
C {lab_pin.sym} 260 -300 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 260 -330 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 260 -270 0 1 {name=l12 lab=TRACK}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -200 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -200 0 0 {name=l13 lab=HOLD}
C {lab_pin.sym} 260 -200 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 260 -230 0 1 {name=l15 lab=TRACK}
C {lab_pin.sym} 260 -170 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -300 0 0 {name=l17 lab=TRACK}
C {lab_pin.sym} 500 -300 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 500 -330 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 500 -270 0 1 {name=l20 lab=HOLD_LATE}
T {two stages after HOLD, so the resets follow the switches} 540 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -200 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -200 0 0 {name=l21 lab=TRACK}
C {lab_pin.sym} 500 -200 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 500 -230 0 1 {name=l23 lab=HOLD_LATE}
C {lab_pin.sym} 500 -170 0 1 {name=l24 lab=LATE_TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -100 0 0 {name=M21 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -100 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 500 -100 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 500 -130 0 1 {name=l27 lab=LATE_TAIL}
C {lab_pin.sym} 500 -70 0 1 {name=l28 lab=VSS}
T {slow fall of HOLD_LATE keeps BOOST_BOTTOM grounded until M13 conducts. Below M6, so its gate area cannot kick HOLD_LATE} 540 -150 0 0 0.2 0.2 {}
T {boost capacitor and its charge path} -120 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=C1 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 1 {name=l29 lab=BOOST_TOP}
C {lab_pin.sym} 0 90 0 1 {name=l30 lab=BOOST_BOTTOM}
T {0.4 pF, gate boost about 0.98 VDDA} 40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 60 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 60 0 0 {name=l31 lab=GATE}
C {lab_pin.sym} 260 60 0 1 {name=l32 lab=BOOST_TOP}
C {lab_pin.sym} 260 30 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 260 90 0 1 {name=l34 lab=BOOST_TOP}
T {well on BOOST_TOP because it rises to VDDA + VIN} 300 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 60 0 0 {name=l35 lab=HOLD_LATE}
C {lab_pin.sym} 500 60 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 500 30 0 1 {name=l37 lab=BOOST_BOTTOM}
C {lab_pin.sym} 500 90 0 1 {name=l38 lab=VSS}
T {wide, holds BOOST_BOTTOM while GATE draws its charge} 540 10 0 0 0.2 0.2 {}
T {gate boost} -120 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l39 lab=PGATE}
C {lab_pin.sym} 20 300 0 1 {name=l40 lab=BOOST_TOP}
C {lab_pin.sym} 20 270 0 1 {name=l41 lab=BOOST_TOP}
C {lab_pin.sym} 20 330 0 1 {name=l42 lab=GATE}
T {shares the BOOST_TOP well with M7, the only wells off VDDA} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 300 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 300 0 0 {name=l43 lab=TRACK}
C {lab_pin.sym} 260 300 0 1 {name=l44 lab=VDDA}
C {lab_pin.sym} 260 270 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 260 330 0 1 {name=l46 lab=PGATE}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 300 0 0 {name=l47 lab=GATE}
C {lab_pin.sym} 500 300 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 500 270 0 1 {name=l49 lab=PGATE}
C {lab_pin.sym} 500 330 0 1 {name=l50 lab=BOOST_BOTTOM}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 300 0 0 {name=l51 lab=TRACK}
C {lab_pin.sym} 740 300 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 740 270 0 1 {name=l53 lab=PGATE}
C {lab_pin.sym} 740 330 0 1 {name=l54 lab=BOOST_BOTTOM}
T {starts the boost while GATE is still low} 780 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 300 0 0 {name=l55 lab=GATE}
C {lab_pin.sym} 980 300 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 980 270 0 1 {name=l57 lab=BOOST_BOTTOM}
C {lab_pin.sym} 980 330 0 1 {name=l58 lab=VIN}
T {lifts the capacitor onto VIN} 1020 250 0 0 0.2 0.2 {}
T {gate discharge} -120 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 540 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 20 540 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 20 510 0 1 {name=l61 lab=GATE}
C {lab_pin.sym} 20 570 0 1 {name=l62 lab=GATE_LOW}
T {cascode keeps VDS below 1.32 V while GATE is at VDDA + VIN} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 640 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 640 0 0 {name=l63 lab=HOLD}
C {lab_pin.sym} 20 640 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 20 610 0 1 {name=l65 lab=GATE_LOW}
C {lab_pin.sym} 20 670 0 1 {name=l66 lab=VSS}
T {T-switch} -120 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 880 0 0 {name=l67 lab=GATE}
C {lab_pin.sym} 20 880 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 20 850 0 1 {name=l69 lab=MID}
C {lab_pin.sym} 20 910 0 1 {name=l70 lab=VIN}
T {minimum L, because this NMOS leaks more when longer. Its leakage goes to VCM} 60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 880 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 880 0 0 {name=l71 lab=GATE}
C {lab_pin.sym} 260 880 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 260 850 0 1 {name=l73 lab=MID}
C {lab_pin.sym} 260 910 0 1 {name=l74 lab=STACK1}
T {three in series cut the hold leakage to about 50 pA at ff_hot, a quarter of one device} 300 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 880 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 880 0 0 {name=l75 lab=GATE}
C {lab_pin.sym} 500 880 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 500 850 0 1 {name=l77 lab=STACK1}
C {lab_pin.sym} 500 910 0 1 {name=l78 lab=STACK2}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 880 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 880 0 0 {name=l79 lab=GATE}
C {lab_pin.sym} 740 880 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 740 850 0 1 {name=l81 lab=STACK2}
C {lab_pin.sym} 740 910 0 1 {name=l82 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1040 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1040 0 0 {name=l83 lab=HOLD_LATE}
C {lab_pin.sym} 500 1040 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 500 1010 0 1 {name=l85 lab=STACK1}
C {lab_pin.sym} 500 1070 0 1 {name=l86 lab=STACK1}
T {dummy takes back the channel charge that the stack dumps at turn-off, so STACK stays above VSS at VIN = 0} 540 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1040 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1040 0 0 {name=l87 lab=HOLD_LATE}
C {lab_pin.sym} 740 1040 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 740 1010 0 1 {name=l89 lab=STACK2}
C {lab_pin.sym} 740 1070 0 1 {name=l90 lab=STACK2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1040 0 0 {name=l91 lab=HOLD_LATE}
C {lab_pin.sym} 20 1040 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 20 1010 0 1 {name=l93 lab=MID}
C {lab_pin.sym} 20 1070 0 1 {name=l94 lab=VCM}
T {middle node to VCM in hold, takes the input-side leakage} 60 990 0 0 0.2 0.2 {}
T {wire loads} -120 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1280 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1250 0 1 {name=l95 lab=GATE}
C {lab_pin.sym} 0 1310 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 120 1280 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 120 1250 0 1 {name=l97 lab=BOOST_TOP}
C {lab_pin.sym} 120 1310 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 1280 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 1250 0 1 {name=l99 lab=BOOST_BOTTOM}
C {lab_pin.sym} 240 1310 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 1280 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 360 1250 0 1 {name=l101 lab=PGATE}
C {lab_pin.sym} 360 1310 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1280 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 480 1250 0 1 {name=l103 lab=MID}
C {lab_pin.sym} 480 1310 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1280 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1250 0 1 {name=l105 lab=HOLD}
C {lab_pin.sym} 600 1310 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1280 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 720 1250 0 1 {name=l107 lab=TRACK}
C {lab_pin.sym} 720 1310 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 1280 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 1250 0 1 {name=l109 lab=HOLD_LATE}
C {lab_pin.sym} 840 1310 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1280 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 1250 0 1 {name=l111 lab=VOUT}
C {lab_pin.sym} 960 1310 0 1 {name=l112 lab=VSS}
