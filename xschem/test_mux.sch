v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 3000 140 0 1 {name=p1 lab=NWELL}
C {iopin.sym} 3620 260 0 0 {name=p2 lab=TEST_OUT}
C {ipin.sym} 20 100 0 0 {name=p3 lab=TEST_SEL}
C {ipin.sym} 20 480 0 0 {name=p4 lab=EN}
C {iopin.sym} -60 0 0 1 {name=p5 lab=VDDA}
C {iopin.sym} -60 560 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MAP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 100 0 0 {name=MAP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 380 0 0 {name=MAN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 480 0 0 {name=MAN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 0 {name=MBP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 380 0 0 {name=MBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 100 0 0 {name=MCP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 220 0 0 {name=MCP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 380 0 0 {name=MCN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 380 0 0 {name=MCN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 100 0 0 {name=MDP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 380 0 0 {name=MDN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 380 0 0 {name=MEN l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=MFP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 220 0 0 {name=MFP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 380 0 0 {name=MFN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 380 0 0 {name=MFN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2290 100 0 0 {name=MGP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2290 380 0 0 {name=MGN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 100 0 0 {name=MHP l=4u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 380 0 0 {name=MHN l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 200 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 200 2 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 120 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3460 440 1 0 {name=M4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 440 1 0 {name=M5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 860 2 1 {name=M6 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 980 2 1 {name=M7 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1100 2 1 {name=M8 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1220 2 1 {name=M9 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1360 0 1 {name=M10 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1360 0 0 {name=M11 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1360 0 0 {name=M12 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1000 0 1 {name=M13 l=2u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=M14 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1360 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 900 0 0 {name=MLP1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 1020 0 0 {name=MLP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1360 0 0 {name=MLN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -360 1360 0 0 {name=MLN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 900 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1360 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 900 0 0 {name=MJP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 900 0 0 {name=MJP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1240 0 0 {name=MJN1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1360 0 0 {name=MJN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 900 0 0 {name=MKP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1360 0 0 {name=MKN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 880 0 0 {name=MDU l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 560 2 1 {name=MWU l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1360 0 0 {name=MRD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {select} 0 -80 0 0 0.3 0.3 {}
T {break before make} 860 -80 0 0 0.3 0.3 {}
T {each side waits for the other side's driver to turn off} 860 -45 0 0 0.2 0.2 {}
T {switch} 3000 -80 0 0 0.3 0.3 {}
T {carries the switch, since NWELL stays within 0.4 V of VDDA
and the NMOS half barely conducts} 3060 40 0 0 0.2 0.2 {}
T {parks the 20 pF at VDDA,
so that selection only lifts NWELL} 3520 90 0 0 0.2 0.2 {}
T {weak pull-down, so that the park waits until PASSB is near VDDA} 1400 590 0 0 0.2 0.2 {}
T {long channels stretch the dead time to about 1 ns} 2400 590 0 0 0.2 0.2 {}
T {soft start} 3000 600 0 0 0.3 0.3 {}
T {The pin's charge enters NWELL through this 20 um stack at 0.2 to 0.3 uA, below what the clamp can give up,
so that the clamp stays in regulation. A step straight from VDDA saturates the clamp and NWELL undershoots.} 3000 640 0 0 0.2 0.2 {}
T {detector} -600 660 0 0 0.3 0.3 {}
T {A common-gate comparator, because both inputs sit too close to VDDA for a differential pair.
It closes M1 once TEST_OUT is within about 10 mV above NWELL, then holds.} -600 695 0 0 0.2 0.2 {}
T {about 0.3 uA, only until M1 has closed} 150 1262 0 0 0.2 0.2 {}
T {one sixteenth of the reference, so that NWELL gives up only tens of nA} 300 1520 0 0 0.2 0.2 {}
T {narrower than M13, so that
equal inputs read as done} 440 1090 0 0 0.2 0.2 {}
T {bias off once closed, so that
the well feeds only the pin} -300 1020 0 0 0.2 0.2 {}
T {idle levels} 1800 800 0 0 0.3 0.3 {}
T {While PASS is low, DO is held at VDDA so that DOB reads not done, and WEAK and REF sit at a rail.
Left to leakage, DO came up half way after a ramped power-up and DOB drew 3.6 uA.} 1800 840 0 0 0.2 0.2 {}
N 20 100 80 100 {}
N 20 480 220 480 {}
N 120 130 120 300 {}
N 120 300 260 300 {}
N 260 300 370 300 {}
N 370 300 500 300 {}
N 260 130 260 300 {}
N 260 300 260 350 {}
N 260 410 260 430 {}
N 260 430 260 450 {}
N 260 430 380 430 {}
N 120 70 120 0 {}
N 260 70 260 0 {}
N 260 510 260 560 {}
N 120 100 120 70 {}
N 260 100 260 70 {}
N 260 480 260 510 {}
N 500 100 500 300 {}
N 500 300 500 380 {}
N 540 130 540 300 {}
N 540 300 540 350 {}
N 540 70 540 0 {}
N 540 410 540 560 {}
N 540 100 540 70 {}
N 540 380 540 410 {}
N 540 300 650 300 {}
N 650 300 710 300 {}
N 880 130 880 160 {}
N 880 160 880 190 {}
N 880 160 960 160 {}
N 880 250 880 300 {}
N 880 300 880 350 {}
N 880 300 1020 300 {}
N 1020 300 1130 300 {}
N 1130 300 1190 300 {}
N 1020 300 1020 350 {}
N 880 70 880 0 {}
N 880 410 880 560 {}
N 1020 410 1020 560 {}
N 880 100 880 70 {}
N 880 380 880 410 {}
N 1020 380 1020 410 {}
N 1230 100 1230 300 {}
N 1230 300 1230 380 {}
N 1270 130 1270 300 {}
N 1270 300 1270 350 {}
N 1270 70 1270 0 {}
N 1270 410 1270 560 {}
N 1270 100 1270 70 {}
N 1270 380 1270 410 {}
N 1190 300 1230 300 {}
N 1270 300 1380 300 {}
N 1380 300 1440 300 {}
N 1480 100 1480 300 {}
N 1480 300 1480 380 {}
N 1520 130 1520 300 {}
N 1520 300 1520 350 {}
N 1520 70 1520 0 {}
N 1520 410 1520 560 {}
N 1520 100 1520 70 {}
N 1520 380 1520 410 {}
N 1440 300 1480 300 {}
N 1520 300 1630 300 {}
N 1630 300 1690 300 {}
N 1920 130 1920 160 {}
N 1920 160 1920 190 {}
N 1920 160 2000 160 {}
N 1920 250 1920 300 {}
N 1920 300 1920 350 {}
N 1920 300 2060 300 {}
N 2060 300 2170 300 {}
N 2170 300 2230 300 {}
N 2060 300 2060 350 {}
N 1920 70 1920 0 {}
N 1920 410 1920 560 {}
N 2060 410 2060 560 {}
N 1920 100 1920 70 {}
N 1920 380 1920 410 {}
N 2060 380 2060 410 {}
N 2270 100 2270 300 {}
N 2270 300 2270 380 {}
N 2310 130 2310 300 {}
N 2310 300 2310 350 {}
N 2310 70 2310 0 {}
N 2310 410 2310 560 {}
N 2310 100 2310 70 {}
N 2310 380 2310 410 {}
N 2230 300 2270 300 {}
N 2310 300 2420 300 {}
N 2420 300 2480 300 {}
N 2520 100 2520 300 {}
N 2520 300 2520 380 {}
N 2560 130 2560 300 {}
N 2560 300 2560 350 {}
N 2560 70 2560 0 {}
N 2560 410 2560 560 {}
N 2560 100 2560 70 {}
N 2560 380 2560 410 {}
N 2480 300 2520 300 {}
N 2560 300 2670 300 {}
N 2670 300 2730 300 {}
N 3000 140 3040 140 {}
N 3040 140 3120 140 {}
N 3120 140 3260 140 {}
N 3120 170 3120 140 {}
N 3260 170 3260 140 {}
N 3120 260 3260 260 {}
N 3260 260 3420 260 {}
N 3420 260 3520 260 {}
N 3520 260 3560 260 {}
N 3560 260 3620 260 {}
N 3120 230 3120 260 {}
N 3260 230 3260 260 {}
N 3420 150 3420 260 {}
N 3420 90 3420 0 {}
N 3420 120 3420 90 {}
N 3040 140 3040 460 {}
N 3040 460 3110 460 {}
N 3170 460 3220 460 {}
N 3220 460 3400 460 {}
N 3400 460 3430 460 {}
N 3490 460 3520 460 {}
N 3520 460 3520 260 {}
N 3400 460 3400 530 {}
N 3400 560 3400 590 {}
N 120 830 120 760 {}
N 120 890 120 920 {}
N 120 920 120 950 {}
N 120 920 240 920 {}
N 120 1010 120 1040 {}
N 120 1040 120 1070 {}
N 120 1040 240 1040 {}
N 120 1130 120 1160 {}
N 120 1160 120 1190 {}
N 120 1160 240 1160 {}
N 80 860 80 980 {}
N 80 980 80 1100 {}
N 80 1100 80 1160 {}
N 80 1160 80 1220 {}
N 120 1250 120 1290 {}
N 120 1290 120 1300 {}
N 120 1300 120 1330 {}
N 160 1360 160 1300 {}
N 160 1300 120 1300 {}
N 120 1360 120 1390 {}
N 120 1390 120 1500 {}
N 160 1360 160 1440 {}
N 160 1440 380 1440 {}
N 380 1440 580 1440 {}
N 380 1360 380 1440 {}
N 580 1360 580 1440 {}
N 420 1360 420 1390 {}
N 420 1390 420 1500 {}
N 620 1360 620 1390 {}
N 620 1390 620 1500 {}
N 460 1000 580 1000 {}
N 460 1000 460 1060 {}
N 460 1060 420 1060 {}
N 420 1030 420 1060 {}
N 420 1060 420 1240 {}
N 420 1240 420 1330 {}
N 420 1240 480 1240 {}
N 620 1030 620 1180 {}
N 620 1180 620 1330 {}
N 620 1180 760 1180 {}
N 760 910 760 1180 {}
N 760 1180 760 1250 {}
N 760 1250 760 1330 {}
N 760 1250 820 1250 {}
N 760 1360 760 1390 {}
N 760 1390 760 1500 {}
N -80 1290 -80 1330 {}
N -80 1360 -80 1390 {}
N -80 1390 -80 1500 {}
N -80 1290 -20 1290 {}
N -20 1290 120 1290 {}
N 760 850 760 760 {}
N 760 880 760 850 {}
N -480 930 -480 960 {}
N -480 960 -480 990 {}
N -480 960 -380 960 {}
N -480 1050 -480 1160 {}
N -480 1160 -480 1330 {}
N -480 1160 -340 1160 {}
N -340 1160 -200 1160 {}
N -200 1160 80 1160 {}
N -340 1160 -340 1330 {}
N -480 870 -480 760 {}
N -480 1390 -480 1500 {}
N -340 1390 -340 1500 {}
N -480 900 -480 870 {}
N -480 1360 -480 1390 {}
N -340 1360 -340 1390 {}
N 940 900 940 1180 {}
N 940 1180 940 1360 {}
N 980 930 980 1180 {}
N 980 1180 980 1330 {}
N 980 870 980 760 {}
N 980 1390 980 1500 {}
N 980 900 980 870 {}
N 980 1360 980 1390 {}
N 760 1180 940 1180 {}
N 980 1180 1060 1180 {}
N 1240 870 1240 760 {}
N 1380 870 1380 760 {}
N 1380 1390 1380 1500 {}
N 1380 1270 1380 1300 {}
N 1380 1300 1380 1330 {}
N 1380 1300 1480 1300 {}
N 1240 930 1240 1180 {}
N 1240 1180 1380 1180 {}
N 1380 1180 1500 1180 {}
N 1500 1180 1560 1180 {}
N 1560 1180 1620 1180 {}
N 1380 930 1380 1180 {}
N 1380 1180 1380 1210 {}
N 1240 900 1240 870 {}
N 1380 900 1380 870 {}
N 1380 1360 1380 1390 {}
N 1620 900 1620 1180 {}
N 1620 1180 1620 1360 {}
N 1660 930 1660 1180 {}
N 1660 1180 1660 1330 {}
N 1660 870 1660 760 {}
N 1660 1390 1660 1500 {}
N 1660 900 1660 870 {}
N 1660 1360 1660 1390 {}
N 1660 1180 1720 1180 {}
N 1720 1180 1800 1180 {}
N -60 0 120 0 {}
N 120 0 260 0 {}
N 260 0 540 0 {}
N 540 0 880 0 {}
N 880 0 1270 0 {}
N 1270 0 1520 0 {}
N 1520 0 1920 0 {}
N 1920 0 2310 0 {}
N 2310 0 2560 0 {}
N 2560 0 3420 0 {}
N -60 560 260 560 {}
N 260 560 540 560 {}
N 540 560 880 560 {}
N 880 560 1020 560 {}
N 1020 560 1270 560 {}
N 1270 560 1520 560 {}
N 1520 560 1920 560 {}
N 1920 560 2060 560 {}
N 2060 560 2310 560 {}
N 2310 560 2560 560 {}
N -620 760 -480 760 {}
N -480 760 120 760 {}
N 120 760 760 760 {}
N 760 760 980 760 {}
N 980 760 1240 760 {}
N 1240 760 1380 760 {}
N 1380 760 1660 760 {}
N -620 1500 -480 1500 {}
N -480 1500 -340 1500 {}
N -340 1500 -80 1500 {}
N -80 1500 120 1500 {}
N 120 1500 420 1500 {}
N 420 1500 620 1500 {}
N 620 1500 760 1500 {}
N 760 1500 980 1500 {}
N 980 1500 1380 1500 {}
N 1380 1500 1660 1500 {}
C {lab_pin.sym} 220 100 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 220 380 0 0 {name=l2 lab=TEST_SEL}
C {lab_pin.sym} 260 380 0 1 {name=l3 lab=VSS}
C {lab_wire.sym} 370 300 0 1 {name=l4 lab=SELB}
C {lab_wire.sym} 710 300 0 1 {name=l7 lab=SEL}
C {lab_pin.sym} 840 100 0 0 {name=l9 lab=SELB}
C {lab_pin.sym} 840 220 0 0 {name=l10 lab=PARK_DLY}
C {lab_pin.sym} 840 380 0 0 {name=l11 lab=SELB}
C {lab_pin.sym} 980 380 0 0 {name=l12 lab=PARK_DLY}
C {lab_pin.sym} 880 220 0 1 {name=l14 lab=VDDA}
C {lab_wire.sym} 1190 300 0 1 {name=l16 lab=PASS}
C {lab_wire.sym} 1440 300 0 1 {name=l18 lab=PASSB}
C {lab_wire.sym} 1690 300 0 1 {name=l20 lab=PASS_DLY}
C {lab_pin.sym} 1880 100 0 0 {name=l21 lab=SEL}
C {lab_pin.sym} 1880 220 0 0 {name=l22 lab=PASS_DLY}
C {lab_pin.sym} 1880 380 0 0 {name=l23 lab=SEL}
C {lab_pin.sym} 2020 380 0 0 {name=l24 lab=PASS_DLY}
C {lab_pin.sym} 1920 220 0 1 {name=l26 lab=VDDA}
C {lab_wire.sym} 2230 300 0 1 {name=l28 lab=PARK}
C {lab_wire.sym} 2480 300 0 1 {name=l30 lab=PARKB}
C {lab_wire.sym} 2730 300 0 1 {name=l32 lab=PARK_DLY}
C {lab_pin.sym} 3080 200 0 0 {name=l33 lab=MAINB}
C {lab_pin.sym} 3300 200 0 1 {name=l34 lab=MAIN}
C {lab_pin.sym} 3380 120 0 0 {name=l35 lab=PARKB}
C {lab_pin.sym} 3120 200 0 1 {name=l36 lab=VDDA}
C {lab_pin.sym} 3260 200 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 3140 420 1 0 {name=l39 lab=PASSB}
C {lab_pin.sym} 3460 420 1 0 {name=l40 lab=PASSB}
C {lab_pin.sym} 3140 460 1 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 3460 460 1 1 {name=l42 lab=VDDA}
C {lab_wire.sym} 3220 460 0 1 {name=l43 lab=WEAK}
C {lab_pin.sym} 3400 590 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 3360 560 0 0 {name=l46 lab=PASS}
C {lab_pin.sym} 120 860 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 120 980 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 120 1100 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 120 1220 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 420 970 1 0 {name=l54 lab=NWELL}
C {lab_pin.sym} 620 970 1 0 {name=l55 lab=TEST_OUT}
C {lab_pin.sym} 420 1000 0 0 {name=l56 lab=VDDA}
C {lab_pin.sym} 620 1000 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 720 1360 0 0 {name=l60 lab=MAIN}
C {lab_pin.sym} -120 1360 0 0 {name=l61 lab=PASSB}
C {lab_pin.sym} 720 880 0 0 {name=l63 lab=PASS}
C {lab_pin.sym} -520 900 0 0 {name=l64 lab=PASSB}
C {lab_pin.sym} -520 1020 0 0 {name=l65 lab=MAIN}
C {lab_pin.sym} -520 1360 0 0 {name=l66 lab=PASSB}
C {lab_pin.sym} -380 1360 0 0 {name=l67 lab=MAIN}
C {lab_wire.sym} -200 1160 0 1 {name=l69 lab=ARM}
C {lab_pin.sym} -480 1020 0 1 {name=l71 lab=VDDA}
C {lab_wire.sym} 1060 1180 0 1 {name=l72 lab=DOB}
C {lab_pin.sym} 1200 900 0 0 {name=l74 lab=PASS}
C {lab_pin.sym} 1340 900 0 0 {name=l75 lab=DOB}
C {lab_pin.sym} 1340 1240 0 0 {name=l76 lab=PASS}
C {lab_pin.sym} 1340 1360 0 0 {name=l77 lab=DOB}
C {lab_pin.sym} 1380 1240 0 1 {name=l79 lab=VSS}
C {lab_wire.sym} 1560 1180 0 1 {name=l80 lab=MAINB}
C {lab_wire.sym} 1800 1180 0 1 {name=l82 lab=MAIN}
C {lab_pin.sym} -620 760 0 0 {name=l84 lab=VDDA}
C {lab_pin.sym} -620 1500 0 0 {name=l85 lab=VSS}
