v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=NWELL}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=TEST_OUT}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=TEST_SEL}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=EN}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VSS}
T {select} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=MAP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -350 0 0 {name=l1 lab=TEST_SEL}
C {lab_pin.sym} 20 -380 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -320 0 1 {name=l3 lab=SELB}
C {lab_pin.sym} 20 -350 0 1 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -350 0 0 {name=MAP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 130 -350 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 170 -380 0 1 {name=l6 lab=VDDA}
C {lab_pin.sym} 170 -320 0 1 {name=l7 lab=SELB}
C {lab_pin.sym} 170 -350 0 1 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MAN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l9 lab=TEST_SEL}
C {lab_pin.sym} 20 -230 0 1 {name=l10 lab=SELB}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=NS}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MAN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -50 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 20 -80 0 1 {name=l14 lab=NS}
C {lab_pin.sym} 20 -20 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -350 0 0 {name=MBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -350 0 0 {name=l17 lab=SELB}
C {lab_pin.sym} 420 -380 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 420 -320 0 1 {name=l19 lab=SEL}
C {lab_pin.sym} 420 -350 0 1 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l21 lab=SELB}
C {lab_pin.sym} 420 -230 0 1 {name=l22 lab=SEL}
C {lab_pin.sym} 420 -170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l24 lab=VSS}
T {break before make} 800 -480 0 0 0.3 0.3 {}
T {each side waits for the other side's driver to turn off} 800 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -350 0 0 {name=MCP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -350 0 0 {name=l25 lab=SELB}
C {lab_pin.sym} 820 -380 0 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 820 -320 0 1 {name=l27 lab=NP}
C {lab_pin.sym} 820 -350 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MCP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l29 lab=PARK_DLY}
C {lab_pin.sym} 820 -230 0 1 {name=l30 lab=NP}
C {lab_pin.sym} 820 -170 0 1 {name=l31 lab=PASS}
C {lab_pin.sym} 820 -200 0 1 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=MCN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -50 0 0 {name=l33 lab=SELB}
C {lab_pin.sym} 820 -80 0 1 {name=l34 lab=PASS}
C {lab_pin.sym} 820 -20 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 -50 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -50 0 0 {name=MCN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 -50 0 0 {name=l37 lab=PARK_DLY}
C {lab_pin.sym} 970 -80 0 1 {name=l38 lab=PASS}
C {lab_pin.sym} 970 -20 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 970 -50 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -350 0 0 {name=MDP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -350 0 0 {name=l41 lab=PASS}
C {lab_pin.sym} 1220 -380 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 1220 -320 0 1 {name=l43 lab=PASSB}
C {lab_pin.sym} 1220 -350 0 1 {name=l44 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MDN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l45 lab=PASS}
C {lab_pin.sym} 1220 -230 0 1 {name=l46 lab=PASSB}
C {lab_pin.sym} 1220 -170 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 -200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -350 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -350 0 0 {name=l49 lab=PASSB}
C {lab_pin.sym} 1420 -380 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 1420 -320 0 1 {name=l51 lab=PASS_DLY}
C {lab_pin.sym} 1420 -350 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MEN l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -200 0 0 {name=l53 lab=PASSB}
C {lab_pin.sym} 1420 -230 0 1 {name=l54 lab=PASS_DLY}
C {lab_pin.sym} 1420 -170 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1420 -200 0 1 {name=l56 lab=VSS}
T {weak pull-down, so that the park waits until PASSB is near VDDA} 1460 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MFP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l57 lab=SEL}
C {lab_pin.sym} 820 170 0 1 {name=l58 lab=VDDA}
C {lab_pin.sym} 820 230 0 1 {name=l59 lab=NK}
C {lab_pin.sym} 820 200 0 1 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 350 0 0 {name=MFP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 350 0 0 {name=l61 lab=PASS_DLY}
C {lab_pin.sym} 820 320 0 1 {name=l62 lab=NK}
C {lab_pin.sym} 820 380 0 1 {name=l63 lab=PARK}
C {lab_pin.sym} 820 350 0 1 {name=l64 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MFN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l65 lab=SEL}
C {lab_pin.sym} 820 470 0 1 {name=l66 lab=PARK}
C {lab_pin.sym} 820 530 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 500 0 0 {name=MFN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 500 0 0 {name=l69 lab=PASS_DLY}
C {lab_pin.sym} 970 470 0 1 {name=l70 lab=PARK}
C {lab_pin.sym} 970 530 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 970 500 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MGP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l73 lab=PARK}
C {lab_pin.sym} 1220 170 0 1 {name=l74 lab=VDDA}
C {lab_pin.sym} 1220 230 0 1 {name=l75 lab=PARKB}
C {lab_pin.sym} 1220 200 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 350 0 0 {name=MGN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 350 0 0 {name=l77 lab=PARK}
C {lab_pin.sym} 1220 320 0 1 {name=l78 lab=PARKB}
C {lab_pin.sym} 1220 380 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1220 350 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MHP l=4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l81 lab=PARKB}
C {lab_pin.sym} 1420 170 0 1 {name=l82 lab=VDDA}
C {lab_pin.sym} 1420 230 0 1 {name=l83 lab=PARK_DLY}
C {lab_pin.sym} 1420 200 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 350 0 0 {name=MHN l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 350 0 0 {name=l85 lab=PARKB}
C {lab_pin.sym} 1420 320 0 1 {name=l86 lab=PARK_DLY}
C {lab_pin.sym} 1420 380 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1420 350 0 1 {name=l88 lab=VSS}
T {long channels stretch the dead time to about 1 ns} 1400 480 0 0 0.2 0.2 {}
T {switch} 2000 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -350 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -350 0 0 {name=l89 lab=MAINB}
C {lab_pin.sym} 2020 -380 0 1 {name=l90 lab=NWELL}
C {lab_pin.sym} 2020 -320 0 1 {name=l91 lab=TEST_OUT}
C {lab_pin.sym} 2020 -350 0 1 {name=l92 lab=VDDA}
T {carries the switch, since NWELL stays within 0.4 V of VDDA and the NMOS half barely conducts} 2060 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -150 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -150 0 0 {name=l93 lab=MAIN}
C {lab_pin.sym} 2020 -180 0 1 {name=l94 lab=TEST_OUT}
C {lab_pin.sym} 2020 -120 0 1 {name=l95 lab=NWELL}
C {lab_pin.sym} 2020 -150 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 100 0 0 {name=l97 lab=PARKB}
C {lab_pin.sym} 2020 70 0 1 {name=l98 lab=VDDA}
C {lab_pin.sym} 2020 130 0 1 {name=l99 lab=TEST_OUT}
C {lab_pin.sym} 2020 100 0 1 {name=l100 lab=VDDA}
T {parks the 20 pF at VDDA, so that selection only lifts NWELL} 2060 40 0 0 0.2 0.2 {}
T {soft start} 2000 300 0 0 0.3 0.3 {}
T {The pin's charge enters NWELL through this 20 um stack at 0.2 to 0.3 uA, below what the clamp can give up,} 2000 340 0 0 0.2 0.2 {}
T {so that the clamp stays in regulation. A step straight from VDDA saturates the clamp and NWELL undershoots.} 2000 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=M4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 500 0 0 {name=l101 lab=PASSB}
C {lab_pin.sym} 2020 470 0 1 {name=l102 lab=TEST_OUT}
C {lab_pin.sym} 2020 530 0 1 {name=l103 lab=WEAK}
C {lab_pin.sym} 2020 500 0 1 {name=l104 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 650 0 0 {name=M5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 650 0 0 {name=l105 lab=PASSB}
C {lab_pin.sym} 2020 620 0 1 {name=l106 lab=WEAK}
C {lab_pin.sym} 2020 680 0 1 {name=l107 lab=NWELL}
C {lab_pin.sym} 2020 650 0 1 {name=l108 lab=VDDA}
T {detector} 2600 300 0 0 0.3 0.3 {}
T {A common-gate comparator, because both inputs sit too close to VDDA for a differential pair.} 2600 340 0 0 0.2 0.2 {}
T {It closes M1 once TEST_OUT is within about 10 mV above NWELL, then holds.} 2600 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 500 0 0 {name=M6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 500 0 0 {name=l109 lab=ARM}
C {lab_pin.sym} 2620 470 0 1 {name=l110 lab=B1}
C {lab_pin.sym} 2620 530 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 2620 500 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 650 0 0 {name=M7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 650 0 0 {name=l113 lab=ARM}
C {lab_pin.sym} 2620 620 0 1 {name=l114 lab=B2}
C {lab_pin.sym} 2620 680 0 1 {name=l115 lab=B1}
C {lab_pin.sym} 2620 650 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 800 0 0 {name=M8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 800 0 0 {name=l117 lab=ARM}
C {lab_pin.sym} 2620 770 0 1 {name=l118 lab=B3}
C {lab_pin.sym} 2620 830 0 1 {name=l119 lab=B2}
C {lab_pin.sym} 2620 800 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 950 0 0 {name=M9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 950 0 0 {name=l121 lab=ARM}
C {lab_pin.sym} 2620 920 0 1 {name=l122 lab=REF}
C {lab_pin.sym} 2620 980 0 1 {name=l123 lab=B3}
C {lab_pin.sym} 2620 950 0 1 {name=l124 lab=VSS}
T {about 0.3 uA, only until M1 has closed} 2660 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1100 0 0 {name=M10 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1100 0 0 {name=l125 lab=REF}
C {lab_pin.sym} 2620 1070 0 1 {name=l126 lab=REF}
C {lab_pin.sym} 2620 1130 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2620 1100 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1100 0 0 {name=M11 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 1100 0 0 {name=l129 lab=REF}
C {lab_pin.sym} 2920 1070 0 1 {name=l130 lab=G}
C {lab_pin.sym} 2920 1130 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 2920 1100 0 1 {name=l132 lab=VSS}
T {one sixteenth of the reference, so that NWELL gives up only tens of nA} 2960 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1100 0 0 {name=M12 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 1100 0 0 {name=l133 lab=REF}
C {lab_pin.sym} 3220 1070 0 1 {name=l134 lab=DO}
C {lab_pin.sym} 3220 1130 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 3220 1100 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 800 0 0 {name=M13 l=2u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2880 800 0 0 {name=l137 lab=G}
C {lab_pin.sym} 2920 770 0 1 {name=l138 lab=NWELL}
C {lab_pin.sym} 2920 830 0 1 {name=l139 lab=G}
C {lab_pin.sym} 2920 800 0 1 {name=l140 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 800 0 0 {name=M14 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 800 0 0 {name=l141 lab=G}
C {lab_pin.sym} 3220 770 0 1 {name=l142 lab=TEST_OUT}
C {lab_pin.sym} 3220 830 0 1 {name=l143 lab=DO}
C {lab_pin.sym} 3220 800 0 1 {name=l144 lab=VDDA}
T {narrower than M13, so that equal inputs read as done} 3260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 800 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 800 0 0 {name=l145 lab=MAIN}
C {lab_pin.sym} 3520 770 0 1 {name=l146 lab=DO}
C {lab_pin.sym} 3520 830 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 3520 800 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 800 0 0 {name=MLP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 800 0 0 {name=l149 lab=PASSB}
C {lab_pin.sym} 3820 770 0 1 {name=l150 lab=VDDA}
C {lab_pin.sym} 3820 830 0 1 {name=l151 lab=NA}
C {lab_pin.sym} 3820 800 0 1 {name=l152 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 950 0 0 {name=MLP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3780 950 0 0 {name=l153 lab=MAIN}
C {lab_pin.sym} 3820 920 0 1 {name=l154 lab=NA}
C {lab_pin.sym} 3820 980 0 1 {name=l155 lab=ARM}
C {lab_pin.sym} 3820 950 0 1 {name=l156 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 1100 0 0 {name=MLN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3780 1100 0 0 {name=l157 lab=PASSB}
C {lab_pin.sym} 3820 1070 0 1 {name=l158 lab=ARM}
C {lab_pin.sym} 3820 1130 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 3820 1100 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3950 1100 0 0 {name=MLN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3930 1100 0 0 {name=l161 lab=MAIN}
C {lab_pin.sym} 3970 1070 0 1 {name=l162 lab=ARM}
C {lab_pin.sym} 3970 1130 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 3970 1100 0 1 {name=l164 lab=VSS}
T {bias off once closed, so that the well feeds only the pin} 3800 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 450 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 450 0 0 {name=l165 lab=DO}
C {lab_pin.sym} 3420 420 0 1 {name=l166 lab=VDDA}
C {lab_pin.sym} 3420 480 0 1 {name=l167 lab=DOB}
C {lab_pin.sym} 3420 450 0 1 {name=l168 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 600 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 600 0 0 {name=l169 lab=DO}
C {lab_pin.sym} 3420 570 0 1 {name=l170 lab=DOB}
C {lab_pin.sym} 3420 630 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 3420 600 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 450 0 0 {name=MJP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3680 450 0 0 {name=l173 lab=PASS}
C {lab_pin.sym} 3720 420 0 1 {name=l174 lab=VDDA}
C {lab_pin.sym} 3720 480 0 1 {name=l175 lab=MAINB}
C {lab_pin.sym} 3720 450 0 1 {name=l176 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3850 450 0 0 {name=MJP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3830 450 0 0 {name=l177 lab=DOB}
C {lab_pin.sym} 3870 420 0 1 {name=l178 lab=VDDA}
C {lab_pin.sym} 3870 480 0 1 {name=l179 lab=MAINB}
C {lab_pin.sym} 3870 450 0 1 {name=l180 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 600 0 0 {name=MJN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 600 0 0 {name=l181 lab=PASS}
C {lab_pin.sym} 3720 570 0 1 {name=l182 lab=MAINB}
C {lab_pin.sym} 3720 630 0 1 {name=l183 lab=NM}
C {lab_pin.sym} 3720 600 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 750 0 0 {name=MJN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3680 750 0 0 {name=l185 lab=DOB}
C {lab_pin.sym} 3720 720 0 1 {name=l186 lab=NM}
C {lab_pin.sym} 3720 780 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 3720 750 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 450 0 0 {name=MKP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 450 0 0 {name=l189 lab=MAINB}
C {lab_pin.sym} 4020 420 0 1 {name=l190 lab=VDDA}
C {lab_pin.sym} 4020 480 0 1 {name=l191 lab=MAIN}
C {lab_pin.sym} 4020 450 0 1 {name=l192 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 600 0 0 {name=MKN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3980 600 0 0 {name=l193 lab=MAINB}
C {lab_pin.sym} 4020 570 0 1 {name=l194 lab=MAIN}
C {lab_pin.sym} 4020 630 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 4020 600 0 1 {name=l196 lab=VSS}
T {idle levels} 4400 700 0 0 0.3 0.3 {}
T {While PASS is low, DO is held at VDDA so that DOB reads not done, and WEAK and REF sit at a rail.} 4400 740 0 0 0.2 0.2 {}
T {Left to leakage, DO came up half way after a ramped power-up and DOB drew 3.6 uA.} 4400 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 900 0 0 {name=MDU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4380 900 0 0 {name=l301 lab=PASS}
C {lab_pin.sym} 4420 870 0 1 {name=l302 lab=VDDA}
C {lab_pin.sym} 4420 930 0 1 {name=l303 lab=DO}
C {lab_pin.sym} 4420 900 0 1 {name=l304 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 900 0 0 {name=MWU l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 900 0 0 {name=l305 lab=PASS}
C {lab_pin.sym} 4620 870 0 1 {name=l306 lab=VDDA}
C {lab_pin.sym} 4620 930 0 1 {name=l307 lab=WEAK}
C {lab_pin.sym} 4620 900 0 1 {name=l308 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 900 0 0 {name=MRD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 900 0 0 {name=l309 lab=PASSB}
C {lab_pin.sym} 4820 870 0 1 {name=l310 lab=REF}
C {lab_pin.sym} 4820 930 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 4820 900 0 1 {name=l312 lab=VSS}
T {wire loads} 4400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 4400 -350 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4400 -380 0 1 {name=l197 lab=SELB}
C {lab_pin.sym} 4400 -320 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4480 -350 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4480 -380 0 1 {name=l199 lab=SEL}
C {lab_pin.sym} 4480 -320 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4560 -350 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4560 -380 0 1 {name=l201 lab=PASS}
C {lab_pin.sym} 4560 -320 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4640 -350 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4640 -380 0 1 {name=l203 lab=PASSB}
C {lab_pin.sym} 4640 -320 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4720 -350 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4720 -380 0 1 {name=l205 lab=PASS_DLY}
C {lab_pin.sym} 4720 -320 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4800 -350 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4800 -380 0 1 {name=l207 lab=PARK}
C {lab_pin.sym} 4800 -320 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4400 -150 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4400 -180 0 1 {name=l209 lab=PARKB}
C {lab_pin.sym} 4400 -120 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4480 -150 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4480 -180 0 1 {name=l211 lab=PARK_DLY}
C {lab_pin.sym} 4480 -120 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4560 -150 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4560 -180 0 1 {name=l213 lab=NP}
C {lab_pin.sym} 4560 -120 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4640 -150 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4640 -180 0 1 {name=l215 lab=NK}
C {lab_pin.sym} 4640 -120 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4720 -150 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4720 -180 0 1 {name=l217 lab=NS}
C {lab_pin.sym} 4720 -120 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4800 -150 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4800 -180 0 1 {name=l219 lab=WEAK}
C {lab_pin.sym} 4800 -120 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4400 50 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4400 20 0 1 {name=l221 lab=B1}
C {lab_pin.sym} 4400 80 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4480 50 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4480 20 0 1 {name=l223 lab=B2}
C {lab_pin.sym} 4480 80 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4560 50 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4560 20 0 1 {name=l225 lab=B3}
C {lab_pin.sym} 4560 80 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4640 50 0 0 {name=C16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4640 20 0 1 {name=l227 lab=REF}
C {lab_pin.sym} 4640 80 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4720 50 0 0 {name=C17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4720 20 0 1 {name=l229 lab=G}
C {lab_pin.sym} 4720 80 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4800 50 0 0 {name=C18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4800 20 0 1 {name=l231 lab=DO}
C {lab_pin.sym} 4800 80 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4400 250 0 0 {name=C19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4400 220 0 1 {name=l233 lab=DOB}
C {lab_pin.sym} 4400 280 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4480 250 0 0 {name=C20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4480 220 0 1 {name=l235 lab=MAINB}
C {lab_pin.sym} 4480 280 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4560 250 0 0 {name=C21 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4560 220 0 1 {name=l237 lab=MAIN}
C {lab_pin.sym} 4560 280 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4640 250 0 0 {name=C22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4640 220 0 1 {name=l239 lab=NM}
C {lab_pin.sym} 4640 280 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4720 250 0 0 {name=C23 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4720 220 0 1 {name=l241 lab=ARM}
C {lab_pin.sym} 4720 280 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4800 250 0 0 {name=C24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4800 220 0 1 {name=l243 lab=NA}
C {lab_pin.sym} 4800 280 0 1 {name=l244 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4400 600 0 0 {name=C30 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4400 570 0 1 {name=l245 lab=TEST_OUT}
C {lab_pin.sym} 4400 630 0 1 {name=l246 lab=VSS}
