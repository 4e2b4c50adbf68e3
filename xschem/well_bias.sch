v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=IREF}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=VREF}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=EN}
C {opin.sym} -700 -280 0 0 {name=p4 lab=VCM}
C {opin.sym} -700 -240 0 0 {name=p5 lab=VBP}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=NWELL}
C {opin.sym} -700 -160 0 0 {name=p7 lab=WELL_DRIVE}
C {opin.sym} -700 -120 0 0 {name=p8 lab=REF_DRIVE}
C {ipin.sym} -700 -80 0 0 {name=p9 lab=REF_GATE}
C {opin.sym} -700 -40 0 0 {name=p10 lab=CLAMP_DRIVE}
C {ipin.sym} -700 0 0 0 {name=p11 lab=CLAMP_GATE}
C {iopin.sym} -700 40 0 0 {name=p12 lab=VDDA}
C {iopin.sym} -700 80 0 0 {name=p13 lab=VSS}
T {tail mirror diode} 0 30 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=MD l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 120 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 90 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 150 0 1 {name=l3 lab=IREF}
C {lab_pin.sym} 20 120 0 1 {name=l4 lab=NWELL}
T {same as the comparator tail, 1:1} 40 165 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 320 120 0 0 {name=RBP w=0.5e-6 l=4e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 90 0 1 {name=l5 lab=IREF}
C {lab_pin.sym} 320 150 0 1 {name=l6 lab=VBP}
C {sg13g2_pr/cap_cmim.sym} 640 120 0 0 {name=CBP model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 90 0 1 {name=l7 lab=VBP}
C {lab_pin.sym} 640 150 0 1 {name=l8 lab=VDDA}
T {2.4 pF holds VBP through clock kicks, so the IREF pin load barely moves the tail current} 670 165 0 0 0.15 0.15 {}
T {replica at one eighth} 0 350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MRT l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} 20 410 0 1 {name=l12 lab=VDDA}
C {lab_pin.sym} 20 470 0 1 {name=l13 lab=RT}
C {lab_pin.sym} 20 440 0 1 {name=l14 lab=NWELL}
T {tail, W/8} 40 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 440 0 0 {name=MRS l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 440 0 0 {name=l15 lab=ENB}
C {lab_pin.sym} 340 410 0 1 {name=l16 lab=RT}
C {lab_pin.sym} 340 470 0 1 {name=l17 lab=VS}
C {lab_pin.sym} 340 440 0 1 {name=l18 lab=NWELL}
T {clock switch copy, W/8} 360 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 440 0 0 {name=MR1 l=1u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 440 0 0 {name=l19 lab=VCM}
C {lab_pin.sym} 660 410 0 1 {name=l20 lab=VS}
C {lab_pin.sym} 660 470 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 660 440 0 1 {name=l22 lab=NWELL}
T {pair half, W/8} 680 485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 440 0 0 {name=MR2 l=1u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 440 0 0 {name=l23 lab=VCM}
C {lab_pin.sym} 980 410 0 1 {name=l24 lab=VS}
C {lab_pin.sym} 980 470 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 980 440 0 1 {name=l26 lab=NWELL}
T {enable} 0 670 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 760 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 760 0 0 {name=l31 lab=EN}
C {lab_pin.sym} 20 730 0 1 {name=l32 lab=VDDA}
C {lab_pin.sym} 20 790 0 1 {name=l33 lab=ENB}
C {lab_pin.sym} 20 760 0 1 {name=l34 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 760 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 760 0 0 {name=l35 lab=EN}
C {lab_pin.sym} 340 730 0 1 {name=l36 lab=ENB}
C {lab_pin.sym} 340 790 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 340 760 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 760 0 0 {name=MNWU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 760 0 0 {name=l39 lab=EN}
C {lab_pin.sym} 660 730 0 1 {name=l40 lab=VDDA}
C {lab_pin.sym} 660 790 0 1 {name=l41 lab=NWELL}
C {lab_pin.sym} 660 760 0 1 {name=l42 lab=VDDA}
T {parks the well at VDDA} 680 805 0 0 0.15 0.15 {}
T {NMOS bias leg} 0 990 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=MPL l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1080 0 0 {name=l45 lab=VBP}
C {lab_pin.sym} 20 1050 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} 20 1110 0 1 {name=l47 lab=PL}
C {lab_pin.sym} 20 1080 0 1 {name=l48 lab=NWELL}
T {1:5 of the diode, 0.1 uA} 40 1125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1080 0 0 {name=MPLS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1080 0 0 {name=l49 lab=ENB}
C {lab_pin.sym} 340 1050 0 1 {name=l50 lab=PL}
C {lab_pin.sym} 340 1110 0 1 {name=l51 lab=NB}
C {lab_pin.sym} 340 1080 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1080 0 0 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1080 0 0 {name=l53 lab=NB}
C {lab_pin.sym} 660 1050 0 1 {name=l54 lab=NB}
C {lab_pin.sym} 660 1110 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 660 1080 0 1 {name=l56 lab=VSS}
T {unit for every NMOS tail} 680 1125 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1080 0 0 {name=MNBO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1080 0 0 {name=l57 lab=ENB}
C {lab_pin.sym} 980 1050 0 1 {name=l58 lab=NB}
C {lab_pin.sym} 980 1110 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 980 1080 0 1 {name=l60 lab=VSS}
T {well OTA} 0 1310 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MOT l=4u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l65 lab=NB}
C {lab_pin.sym} 20 1370 0 1 {name=l66 lab=OT}
C {lab_pin.sym} 20 1430 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l68 lab=VSS}
T {9 units, 0.9 uA tail for the test load} 40 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1400 0 0 {name=MO1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 1400 0 0 {name=l69 lab=VHT}
C {lab_pin.sym} 340 1370 0 1 {name=l70 lab=OD}
C {lab_pin.sym} 340 1430 0 1 {name=l71 lab=OT}
C {lab_pin.sym} 340 1400 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1400 0 0 {name=MO2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1400 0 0 {name=l73 lab=VS}
C {lab_pin.sym} 660 1370 0 1 {name=l74 lab=WELL_DRIVE}
C {lab_pin.sym} 660 1430 0 1 {name=l75 lab=OT}
C {lab_pin.sym} 660 1400 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1400 0 0 {name=MO3 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1400 0 0 {name=l77 lab=OD}
C {lab_pin.sym} 980 1370 0 1 {name=l78 lab=VDDA}
C {lab_pin.sym} 980 1430 0 1 {name=l79 lab=OD}
C {lab_pin.sym} 980 1400 0 1 {name=l80 lab=VDDA}
T {wide for a low vdsat} 1000 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1400 0 0 {name=MO4 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1400 0 0 {name=l81 lab=OD}
C {lab_pin.sym} 1300 1370 0 1 {name=l82 lab=VDDA}
C {lab_pin.sym} 1300 1430 0 1 {name=l83 lab=WELL_DRIVE}
C {lab_pin.sym} 1300 1400 0 1 {name=l84 lab=VDDA}
T {twice MO3 to hold the railed well against the test load} 1320 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 1600 0 0 {name=CNW model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1570 0 1 {name=l91 lab=NWELL}
C {lab_pin.sym} 640 1630 0 1 {name=l92 lab=VDDA}
T {dominant pole, absorbs comparator kicks} 670 1645 0 0 0.15 0.15 {}
T {VCM divider} 0 1830 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 1920 0 0 {name=RV1 w=0.5e-6 l=190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1890 0 1 {name=l95 lab=VREF}
C {lab_pin.sym} 0 1950 0 1 {name=l96 lab=VD1}
T {matched halves} 30 1965 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 320 1920 0 0 {name=RV2 w=0.5e-6 l=190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1890 0 1 {name=l97 lab=VD1}
C {lab_pin.sym} 320 1950 0 1 {name=l98 lab=VD2}
C {sg13g2_pr/rhigh.sym} 640 1920 0 0 {name=RV3 w=0.5e-6 l=190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1890 0 1 {name=l99 lab=VD2}
C {lab_pin.sym} 640 1950 0 1 {name=l100 lab=VD3}
C {sg13g2_pr/rhigh.sym} 960 1920 0 0 {name=RV4 w=0.5e-6 l=190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 1890 0 1 {name=l101 lab=VD3}
C {lab_pin.sym} 960 1950 0 1 {name=l102 lab=VCM}
C {sg13g2_pr/rhigh.sym} 1280 1920 0 0 {name=RV5 w=0.5e-6 l=190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 1890 0 1 {name=l103 lab=VCM}
C {lab_pin.sym} 1280 1950 0 1 {name=l104 lab=VD4}
C {sg13g2_pr/rhigh.sym} 1600 1920 0 0 {name=RV6 w=0.5e-6 l=190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1890 0 1 {name=l105 lab=VD4}
C {lab_pin.sym} 1600 1950 0 1 {name=l106 lab=VD5}
C {sg13g2_pr/rhigh.sym} 0 2120 0 0 {name=RV7 w=0.5e-6 l=190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2090 0 1 {name=l107 lab=VD5}
C {lab_pin.sym} 0 2150 0 1 {name=l108 lab=VD6}
C {sg13g2_pr/rhigh.sym} 320 2120 0 0 {name=RV8 w=0.5e-6 l=190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2090 0 1 {name=l109 lab=VD6}
C {lab_pin.sym} 320 2150 0 1 {name=l110 lab=VDIV}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2120 0 0 {name=MVS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2120 0 0 {name=l111 lab=EN}
C {lab_pin.sym} 660 2090 0 1 {name=l112 lab=VDIV}
C {lab_pin.sym} 660 2150 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 660 2120 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 960 2120 0 0 {name=CVCM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2090 0 1 {name=l115 lab=VCM}
C {lab_pin.sym} 960 2150 0 1 {name=l116 lab=VSS}
T {reference amplifier} 0 2350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2440 0 0 {name=MAT l=4u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2440 0 0 {name=l119 lab=NB}
C {lab_pin.sym} 20 2410 0 1 {name=l120 lab=AT}
C {lab_pin.sym} 20 2470 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 20 2440 0 1 {name=l122 lab=VSS}
T {3 units, slews CREF up within 5 us of enable} 40 2485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2440 0 0 {name=MA1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 2440 0 0 {name=l123 lab=VCM}
C {lab_pin.sym} 340 2410 0 1 {name=l124 lab=AD}
C {lab_pin.sym} 340 2470 0 1 {name=l125 lab=AT}
C {lab_pin.sym} 340 2440 0 1 {name=l126 lab=VSS}
T {large pair for offset} 360 2485 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2440 0 0 {name=MA2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2440 0 0 {name=l127 lab=VR1}
C {lab_pin.sym} 660 2410 0 1 {name=l128 lab=REF_DRIVE}
C {lab_pin.sym} 660 2470 0 1 {name=l129 lab=AT}
C {lab_pin.sym} 660 2440 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2440 0 0 {name=MA3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 2440 0 0 {name=l131 lab=AD}
C {lab_pin.sym} 980 2410 0 1 {name=l132 lab=VDDA}
C {lab_pin.sym} 980 2470 0 1 {name=l133 lab=AD}
C {lab_pin.sym} 980 2440 0 1 {name=l134 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2440 0 0 {name=MA4 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 2440 0 0 {name=l135 lab=AD}
C {lab_pin.sym} 1300 2410 0 1 {name=l136 lab=VDDA}
C {lab_pin.sym} 1300 2470 0 1 {name=l137 lab=REF_DRIVE}
C {lab_pin.sym} 1300 2440 0 1 {name=l138 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2440 0 0 {name=MAO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2440 0 0 {name=l139 lab=ENB}
C {lab_pin.sym} 1620 2410 0 1 {name=l140 lab=REF_DRIVE}
C {lab_pin.sym} 1620 2470 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 1620 2440 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 2640 0 0 {name=CREF model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2610 0 1 {name=l143 lab=REF_DRIVE}
C {lab_pin.sym} 0 2670 0 1 {name=l144 lab=VSS}
T {dominant pole of the reference loop} 30 2685 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2640 0 0 {name=MF l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 2640 0 0 {name=l145 lab=REF_GATE}
C {lab_pin.sym} 340 2610 0 1 {name=l146 lab=VCL}
C {lab_pin.sym} 340 2670 0 1 {name=l147 lab=VR1}
C {lab_pin.sym} 340 2640 0 1 {name=l148 lab=VSS}
T {R1 and the VDDA string} 0 2870 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 2960 0 0 {name=RA1 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2930 0 1 {name=l157 lab=VR1}
C {lab_pin.sym} 0 2990 0 1 {name=l158 lab=VR1_1}
T {R1, one unit} 30 3005 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 320 2960 0 0 {name=RA2 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2930 0 1 {name=l159 lab=VR1_1}
C {lab_pin.sym} 320 2990 0 1 {name=l160 lab=VR1_2}
C {sg13g2_pr/rhigh.sym} 640 2960 0 0 {name=RA3 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 2930 0 1 {name=l161 lab=VR1_2}
C {lab_pin.sym} 640 2990 0 1 {name=l162 lab=VR1_3}
C {sg13g2_pr/rhigh.sym} 960 2960 0 0 {name=RA4 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2930 0 1 {name=l163 lab=VR1_3}
C {lab_pin.sym} 960 2990 0 1 {name=l164 lab=VR1_4}
C {sg13g2_pr/rhigh.sym} 1280 2960 0 0 {name=RA5 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 2930 0 1 {name=l165 lab=VR1_4}
C {lab_pin.sym} 1280 2990 0 1 {name=l166 lab=VR1_5}
C {sg13g2_pr/rhigh.sym} 1600 2960 0 0 {name=RA6 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2930 0 1 {name=l167 lab=VR1_5}
C {lab_pin.sym} 1600 2990 0 1 {name=l168 lab=VR1_6}
C {sg13g2_pr/rhigh.sym} 0 3160 0 0 {name=RA7 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3130 0 1 {name=l169 lab=VR1_6}
C {lab_pin.sym} 0 3190 0 1 {name=l170 lab=VR1_7}
C {sg13g2_pr/rhigh.sym} 320 3160 0 0 {name=RA8 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3130 0 1 {name=l171 lab=VR1_7}
C {lab_pin.sym} 320 3190 0 1 {name=l172 lab=VR1_8}
C {sg13g2_pr/rhigh.sym} 640 3160 0 0 {name=RA9 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3130 0 1 {name=l173 lab=VR1_8}
C {lab_pin.sym} 640 3190 0 1 {name=l174 lab=VR1_9}
C {sg13g2_pr/rhigh.sym} 960 3160 0 0 {name=RA10 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3130 0 1 {name=l175 lab=VR1_9}
C {lab_pin.sym} 960 3190 0 1 {name=l176 lab=VR1_10}
C {sg13g2_pr/rhigh.sym} 1280 3160 0 0 {name=RA11 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 3130 0 1 {name=l177 lab=VR1_10}
C {lab_pin.sym} 1280 3190 0 1 {name=l178 lab=VR1_11}
C {sg13g2_pr/rhigh.sym} 1600 3160 0 0 {name=RA12 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3130 0 1 {name=l179 lab=VR1_11}
C {lab_pin.sym} 1600 3190 0 1 {name=l180 lab=VR1_12}
C {sg13g2_pr/rhigh.sym} 0 3360 0 0 {name=RA13 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3330 0 1 {name=l181 lab=VR1_12}
C {lab_pin.sym} 0 3390 0 1 {name=l182 lab=VR1_13}
C {sg13g2_pr/rhigh.sym} 320 3360 0 0 {name=RA14 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3330 0 1 {name=l183 lab=VR1_13}
C {lab_pin.sym} 320 3390 0 1 {name=l184 lab=VR1_14}
C {sg13g2_pr/rhigh.sym} 640 3360 0 0 {name=RA15 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3330 0 1 {name=l185 lab=VR1_14}
C {lab_pin.sym} 640 3390 0 1 {name=l186 lab=VR1_15}
C {sg13g2_pr/rhigh.sym} 960 3360 0 0 {name=RA16 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3330 0 1 {name=l187 lab=VR1_15}
C {lab_pin.sym} 960 3390 0 1 {name=l188 lab=VR1_16}
C {sg13g2_pr/rhigh.sym} 1280 3360 0 0 {name=RA17 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 3330 0 1 {name=l189 lab=VR1_16}
C {lab_pin.sym} 1280 3390 0 1 {name=l190 lab=VR1_17}
C {sg13g2_pr/rhigh.sym} 1600 3360 0 0 {name=RA18 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3330 0 1 {name=l191 lab=VR1_17}
C {lab_pin.sym} 1600 3390 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 3560 0 0 {name=RB1 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3530 0 1 {name=l193 lab=VDDA}
C {lab_pin.sym} 0 3590 0 1 {name=l194 lab=VST1}
T {VHT tap at 15.5 units, VCL at 16 of 18, over an n-well at VDDA} 30 3605 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 320 3560 0 0 {name=RB2 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3530 0 1 {name=l195 lab=VST1}
C {lab_pin.sym} 320 3590 0 1 {name=l196 lab=VST2}
C {sg13g2_pr/rhigh.sym} 640 3560 0 0 {name=RB3 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3530 0 1 {name=l197 lab=VST2}
C {lab_pin.sym} 640 3590 0 1 {name=l198 lab=VST3}
C {sg13g2_pr/rhigh.sym} 960 3560 0 0 {name=RB4 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3530 0 1 {name=l199 lab=VST3}
C {lab_pin.sym} 960 3590 0 1 {name=l200 lab=VST4}
C {sg13g2_pr/rhigh.sym} 1280 3560 0 0 {name=RB5 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 3530 0 1 {name=l201 lab=VST4}
C {lab_pin.sym} 1280 3590 0 1 {name=l202 lab=VST5}
C {sg13g2_pr/rhigh.sym} 1600 3560 0 0 {name=RB6 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3530 0 1 {name=l203 lab=VST5}
C {lab_pin.sym} 1600 3590 0 1 {name=l204 lab=VST6}
C {sg13g2_pr/rhigh.sym} 0 3760 0 0 {name=RB7 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3730 0 1 {name=l205 lab=VST6}
C {lab_pin.sym} 0 3790 0 1 {name=l206 lab=VST7}
C {sg13g2_pr/rhigh.sym} 320 3760 0 0 {name=RB8 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3730 0 1 {name=l207 lab=VST7}
C {lab_pin.sym} 320 3790 0 1 {name=l208 lab=VST8}
C {sg13g2_pr/rhigh.sym} 640 3760 0 0 {name=RB9 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3730 0 1 {name=l209 lab=VST8}
C {lab_pin.sym} 640 3790 0 1 {name=l210 lab=VST9}
C {sg13g2_pr/rhigh.sym} 960 3760 0 0 {name=RB10 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3730 0 1 {name=l211 lab=VST9}
C {lab_pin.sym} 960 3790 0 1 {name=l212 lab=VST10}
C {sg13g2_pr/rhigh.sym} 1280 3760 0 0 {name=RB11 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 3730 0 1 {name=l213 lab=VST10}
C {lab_pin.sym} 1280 3790 0 1 {name=l214 lab=VST11}
C {sg13g2_pr/rhigh.sym} 1600 3760 0 0 {name=RB12 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 3730 0 1 {name=l215 lab=VST11}
C {lab_pin.sym} 1600 3790 0 1 {name=l216 lab=VST12}
C {sg13g2_pr/rhigh.sym} 0 3960 0 0 {name=RB13 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3930 0 1 {name=l217 lab=VST12}
C {lab_pin.sym} 0 3990 0 1 {name=l218 lab=VST13}
C {sg13g2_pr/rhigh.sym} 320 3960 0 0 {name=RB14 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3930 0 1 {name=l219 lab=VST13}
C {lab_pin.sym} 320 3990 0 1 {name=l220 lab=VST14}
C {sg13g2_pr/rhigh.sym} 640 3960 0 0 {name=RB15 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3930 0 1 {name=l221 lab=VST14}
C {lab_pin.sym} 640 3990 0 1 {name=l222 lab=VST15}
C {sg13g2_pr/rhigh.sym} 960 3960 0 0 {name=RB16 w=0.5e-6 l=2.100e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3930 0 1 {name=l223 lab=VST15}
C {lab_pin.sym} 960 3990 0 1 {name=l224 lab=VHT}
T {half unit for the VHT tap} 990 4005 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1280 3960 0 0 {name=RB17 w=0.5e-6 l=2.100e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 3930 0 1 {name=l225 lab=VHT}
C {lab_pin.sym} 1280 3990 0 1 {name=l226 lab=VCL}
T {half unit for the VHT tap} 1310 4005 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 3960 0 0 {name=CHT model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 3930 0 1 {name=l227 lab=VHT}
C {lab_pin.sym} 1600 3990 0 1 {name=l228 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 0 4160 0 0 {name=CCL model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4130 0 1 {name=l229 lab=VCL}
C {lab_pin.sym} 0 4190 0 1 {name=l230 lab=VDDA}
T {clamp} 0 4390 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4480 0 0 {name=MCT l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4480 0 0 {name=l235 lab=NB}
C {lab_pin.sym} 20 4450 0 1 {name=l236 lab=CT}
C {lab_pin.sym} 20 4510 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 20 4480 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 4480 0 0 {name=MC1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 4480 0 0 {name=l239 lab=NWELL}
C {lab_pin.sym} 340 4450 0 1 {name=l240 lab=CD}
C {lab_pin.sym} 340 4510 0 1 {name=l241 lab=CT}
C {lab_pin.sym} 340 4480 0 1 {name=l242 lab=VSS}
T {large pair for offset} 360 4525 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 4480 0 0 {name=MC2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4480 0 0 {name=l243 lab=VCL}
C {lab_pin.sym} 660 4450 0 1 {name=l244 lab=CLAMP_DRIVE}
C {lab_pin.sym} 660 4510 0 1 {name=l245 lab=CT}
C {lab_pin.sym} 660 4480 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 4480 0 0 {name=MC3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 4480 0 0 {name=l247 lab=CD}
C {lab_pin.sym} 980 4450 0 1 {name=l248 lab=VDDA}
C {lab_pin.sym} 980 4510 0 1 {name=l249 lab=CD}
C {lab_pin.sym} 980 4480 0 1 {name=l250 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 4480 0 0 {name=MC4 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 4480 0 0 {name=l251 lab=CD}
C {lab_pin.sym} 1300 4450 0 1 {name=l252 lab=VDDA}
C {lab_pin.sym} 1300 4510 0 1 {name=l253 lab=CLAMP_DRIVE}
C {lab_pin.sym} 1300 4480 0 1 {name=l254 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 4480 0 0 {name=MCO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 4480 0 0 {name=l255 lab=EN}
C {lab_pin.sym} 1620 4450 0 1 {name=l256 lab=VDDA}
C {lab_pin.sym} 1620 4510 0 1 {name=l257 lab=CLAMP_DRIVE}
C {lab_pin.sym} 1620 4480 0 1 {name=l258 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4680 0 0 {name=MCP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 4680 0 0 {name=l259 lab=CLAMP_GATE}
C {lab_pin.sym} 20 4650 0 1 {name=l260 lab=VDDA}
C {lab_pin.sym} 20 4710 0 1 {name=l261 lab=NWELL}
C {lab_pin.sym} 20 4680 0 1 {name=l262 lab=VDDA}
T {sources the OTA's full sink current} 40 4725 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 320 4680 0 0 {name=CCC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 4650 0 1 {name=l263 lab=CZ}
C {lab_pin.sym} 320 4710 0 1 {name=l264 lab=NWELL}
T {Miller compensation} 350 4725 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 4680 0 0 {name=RZ w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 4650 0 1 {name=l271 lab=CLAMP_DRIVE}
C {lab_pin.sym} 1600 4710 0 1 {name=l272 lab=CZ}
T {one R1 unit in series with CCC, a zero that keeps the margin with the test pin's 20 pF on the well} 1630 4725 0 0 0.15 0.15 {}
