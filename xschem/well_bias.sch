v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 440 250 0 1 {name=p1 lab=IREF}
C {ipin.sym} 40 790 0 0 {name=p2 lab=VREF}
C {ipin.sym} 20 220 0 0 {name=p3 lab=EN}
C {opin.sym} 340 1160 0 0 {name=p4 lab=VCM}
C {opin.sym} 1060 240 0 0 {name=p5 lab=VBP}
C {iopin.sym} 4060 470 0 0 {name=p6 lab=NWELL}
C {opin.sym} 1800 220 0 0 {name=p7 lab=WELL_DRIVE}
C {opin.sym} 2940 220 0 0 {name=p8 lab=REF_DRIVE}
C {ipin.sym} 2560 340 0 0 {name=p9 lab=REF_GATE}
C {opin.sym} 3740 220 0 0 {name=p10 lab=CLAMP_DRIVE}
C {ipin.sym} 3900 100 0 0 {name=p11 lab=CLAMP_GATE}
C {iopin.sym} -20 0 0 1 {name=p12 lab=VDDA}
C {iopin.sym} -20 560 0 1 {name=p13 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 100 0 1 {name=MD l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 580 190 2 0 {name=RBP w=0.5e-6 l=4e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} 640 40 2 0 {name=CBP model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MRT l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=MRS l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 340 0 0 {name=MR1 l=1u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 340 0 1 {name=MR2 l=1u w=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 340 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 100 0 0 {name=MNWU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 100 0 0 {name=MPL l=2u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 220 0 0 {name=MPLS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 460 0 1 {name=MNB l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 460 0 0 {name=MNBO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 460 0 0 {name=MOT l=4u w=9u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 340 0 0 {name=MO1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 340 0 0 {name=MO2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 100 0 1 {name=MO3 l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=MO4 l=1u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1980 100 2 1 {name=CNW model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 100 840 0 0 {name=RV1 w=0.5e-6 l=190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 100 920 0 0 {name=RV2 w=0.5e-6 l=190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 100 1000 0 0 {name=RV3 w=0.5e-6 l=190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 100 1080 0 0 {name=RV4 w=0.5e-6 l=190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 270 1080 2 1 {name=RV5 w=0.5e-6 l=190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 270 1000 2 1 {name=RV6 w=0.5e-6 l=190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 270 920 2 1 {name=RV7 w=0.5e-6 l=190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 270 840 2 1 {name=RV8 w=0.5e-6 l=190e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 840 0 0 {name=MVS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 1220 0 0 {name=CVCM model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 460 0 0 {name=MAT l=4u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 340 0 0 {name=MA1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 340 0 1 {name=MA2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 1 {name=MA3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2360 100 0 0 {name=MA4 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 460 0 0 {name=MAO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2860 340 0 0 {name=CREF model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 340 0 0 {name=MF l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 700 840 0 0 {name=RA1 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 700 920 0 0 {name=RA2 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 700 1000 0 0 {name=RA3 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 700 1080 0 0 {name=RA4 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 700 1160 0 0 {name=RA5 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 700 1240 0 0 {name=RA6 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 870 1240 2 1 {name=RA7 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 870 1160 2 1 {name=RA8 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 870 1080 2 1 {name=RA9 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 870 1000 2 1 {name=RA10 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 870 920 2 1 {name=RA11 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 870 840 2 1 {name=RA12 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1040 840 0 0 {name=RA13 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1040 920 0 0 {name=RA14 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1040 1000 0 0 {name=RA15 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1040 1080 0 0 {name=RA16 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1040 1160 0 0 {name=RA17 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1040 1240 0 0 {name=RA18 w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1300 840 0 0 {name=RB1 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1300 920 0 0 {name=RB2 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1300 1000 0 0 {name=RB3 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1300 1080 0 0 {name=RB4 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1300 1160 0 0 {name=RB5 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1300 1240 0 0 {name=RB6 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1470 1240 2 1 {name=RB7 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1470 1160 2 1 {name=RB8 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1470 1080 2 1 {name=RB9 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1470 1000 2 1 {name=RB10 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1470 920 2 1 {name=RB11 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1470 840 2 1 {name=RB12 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1640 840 0 0 {name=RB13 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1640 920 0 0 {name=RB14 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1640 1000 0 0 {name=RB15 w=0.5e-6 l=4.200e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1640 1080 0 0 {name=RB16 w=0.5e-6 l=2.100e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/rhigh.sym} 1640 1160 0 0 {name=RB17 w=0.5e-6 l=2.100e-05 model=rhigh body=VDDA spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/cap_cmim.sym} 1940 840 2 1 {name=CHT model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2120 840 2 1 {name=CCL model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 460 0 0 {name=MCT l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3160 340 0 0 {name=MC1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 340 0 1 {name=MC2 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 100 0 1 {name=MC3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 100 0 0 {name=MC4 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 100 0 0 {name=MCO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3960 100 0 0 {name=MCP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3660 400 0 0 {name=CCC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 3660 280 0 0 {name=RZ w=0.5e-6 l=42e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1 text_size_3=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 4360 100 0 0 {name=MB1 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4360 460 0 0 {name=MB2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 460 0 1 {name=MB3 l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4720 460 0 0 {name=MB4 l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4760 100 0 1 {name=MB5 l=1u w=1.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4860 100 0 0 {name=MB6 l=1u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 250 0 0 {name=MB7 l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable} 0 -60 0 0 0.3 0.3 {}
T {rail boost} 4560 -60 0 0 0.3 0.3 {}
T {an eighth of MO3,
copies MO1's current} 4400 150 0 0 0.2 0.2 {}
T {MB2 half a unit, so that the boost starts
only once MO1 carries more than in regulation;
MB2X, three times MB2, with the test tail,
since the test load raises MO1's share;
MTS2 its own switch, so that no current
runs from OT into BY while the pin is idle} 3980 640 0 0 0.2 0.2 {}
T {long and narrow, so that the
rectifier leaks little at fast,
hot corners} 4520 590 0 0 0.2 0.2 {}
T {about 10 nA, a dead zone that
keeps MB5 off while the
rectifier only leaks} 4770 330 0 0 0.2 0.2 {}
T {96 times MB5, holds the railed
well against MO2's share of the
tail and the test load} 4980 60 0 0 0.2 0.2 {}
T {tail mirror diode} 400 -60 0 0 0.3 0.3 {}
T {NMOS bias leg} 900 -60 0 0 0.3 0.3 {}
T {replica at one eighth} 1080 -60 0 0 0.3 0.3 {}
T {well OTA} 1480 -60 0 0 0.3 0.3 {}
T {reference amplifier} 2140 -60 0 0 0.3 0.3 {}
T {clamp} 3140 -60 0 0 0.3 0.3 {}
T {VCM divider} 40 700 0 0 0.3 0.3 {}
T {R1 and the VDDA string} 660 700 0 0 0.3 0.3 {}
T {parks the well at VDDA} 310 140 0 0 0.2 0.2 {}
T {same as the comparator tail, 1:1} 360 275 0 0 0.2 0.2 {}
T {2.4 pF holds VBP through clock kicks,
so the IREF pin load barely moves
the tail current} 680 110 0 0 0.2 0.2 {}
T {1:5 of the diode,
0.1 uA} 1060 70 0 0 0.2 0.2 {}
T {unit for every
NMOS tail} 1030 440 0 0 0.2 0.2 {}
T {tail, W/8} 1300 85 0 0 0.2 0.2 {}
T {clock switch copy, W/8} 1300 205 0 0 0.2 0.2 {}
T {pair half, W/8} 1150 395 0 0 0.2 0.2 {}
T {wide for a low vdsat} 1350 40 0 0 0.2 0.2 {}
T {twice MO3 to hold the railed well
against the test load} 1740 250 0 0 0.2 0.2 {}
T {9 units, 0.9 uA tail} 1700 430 0 0 0.2 0.2 {}
T {pair 8/1, in weak inversion
also with the test tail} 1840 340 0 0 0.2 0.2 {}
T {dominant pole,
absorbs comparator kicks} 2000 240 0 0 0.2 0.2 {}
T {large pair for offset} 2000 300 0 0 0.2 0.2 {}
T {3 units, slews CREF up within 5 us of enable} 2360 440 0 0 0.2 0.2 {}
T {dominant pole of the reference loop} 2880 390 0 0 0.2 0.2 {}
T {large pair for offset} 3000 300 0 0 0.2 0.2 {}
T {sources the OTA's full sink current} 3780 140 0 0 0.2 0.2 {}
T {Miller compensation} 3750 395 0 0 0.2 0.2 {}
T {one R1 unit in series with CCC,
a zero that keeps the margin with
the test pin's 20 pF on the well} 3460 255 0 0 0.2 0.2 {}
T {matched halves} 290 1190 0 0 0.2 0.2 {}
T {R1, one unit} 580 850 0 0 0.2 0.2 {}
T {VHT tap at 15.5 units, VCL at 16 of 18, over an n-well at VDDA} 1300 1330 0 0 0.2 0.2 {}
T {half unit for the VHT tap} 1800 1075 0 0 0.2 0.2 {}
T {half unit for the VHT tap} 1800 1155 0 0 0.2 0.2 {}
N 80 100 80 220 {}
N 80 220 80 340 {}
N 20 220 80 220 {}
N 120 130 120 220 {}
N 120 220 120 310 {}
N 120 220 170 220 {}
N 300 130 300 190 {}
N 120 100 120 70 {}
N 120 340 120 370 {}
N 300 100 300 70 {}
N 120 70 120 0 {}
N 300 70 300 0 {}
N 120 370 120 560 {}
N 500 70 500 0 {}
N 540 100 580 100 {}
N 580 100 640 100 {}
N 580 100 580 160 {}
N 640 70 640 100 {}
N 640 10 640 0 {}
N 500 130 500 250 {}
N 440 250 500 250 {}
N 500 250 580 250 {}
N 580 250 580 220 {}
N 580 160 940 160 {}
N 940 160 1060 160 {}
N 1060 160 1180 160 {}
N 940 160 940 100 {}
N 1060 160 1060 240 {}
N 980 70 980 0 {}
N 980 130 980 190 {}
N 980 250 980 400 {}
N 980 400 980 430 {}
N 760 430 760 400 {}
N 760 400 980 400 {}
N 760 460 760 490 {}
N 760 490 760 560 {}
N 1020 400 1020 460 {}
N 1020 460 1020 530 {}
N 980 400 1020 400 {}
N 980 460 980 490 {}
N 980 490 980 560 {}
N 1180 160 1180 100 {}
N 1220 70 1220 0 {}
N 1220 130 1220 160 {}
N 1220 160 1220 190 {}
N 1220 250 1220 280 {}
N 1120 280 1220 280 {}
N 1220 280 1320 280 {}
N 1120 280 1120 310 {}
N 1320 280 1320 310 {}
N 1120 370 1120 560 {}
N 1320 370 1320 560 {}
N 1560 100 1680 100 {}
N 1560 100 1560 160 {}
N 1560 160 1520 160 {}
N 1520 130 1520 160 {}
N 1520 160 1520 310 {}
N 1720 130 1720 220 {}
N 1720 220 1720 310 {}
N 1520 370 1520 400 {}
N 1720 370 1720 400 {}
N 1520 400 1620 400 {}
N 1620 400 1720 400 {}
N 1620 400 1620 430 {}
N 1580 460 1580 530 {}
N 1520 70 1520 0 {}
N 1720 70 1720 0 {}
N 1620 490 1620 560 {}
N 1520 100 1520 70 {}
N 1720 100 1720 70 {}
N 1620 460 1620 490 {}
N 1320 280 1660 280 {}
N 1660 280 1660 340 {}
N 1660 340 1680 340 {}
N 1720 220 1800 220 {}
N 1980 70 1980 0 {}
N 1980 130 1980 190 {}
N 2220 100 2340 100 {}
N 2220 100 2220 160 {}
N 2220 160 2180 160 {}
N 2180 130 2180 160 {}
N 2180 160 2180 310 {}
N 2380 130 2380 220 {}
N 2380 220 2380 310 {}
N 2180 370 2180 400 {}
N 2380 370 2380 400 {}
N 2180 400 2280 400 {}
N 2280 400 2380 400 {}
N 2280 400 2280 430 {}
N 2240 460 2240 530 {}
N 2180 70 2180 0 {}
N 2380 70 2380 0 {}
N 2280 490 2280 560 {}
N 2180 100 2180 70 {}
N 2380 100 2380 70 {}
N 2280 460 2280 490 {}
N 2420 340 2440 340 {}
N 2440 340 2440 400 {}
N 2440 400 2640 400 {}
N 2640 370 2640 400 {}
N 2560 340 2600 340 {}
N 2640 310 2640 270 {}
N 2380 220 2760 220 {}
N 2760 220 2860 220 {}
N 2860 220 2940 220 {}
N 2760 430 2760 220 {}
N 2860 310 2860 220 {}
N 2860 370 2860 560 {}
N 2760 460 2760 490 {}
N 2760 490 2760 560 {}
N 3220 100 3340 100 {}
N 3220 100 3220 160 {}
N 3220 160 3180 160 {}
N 3180 130 3180 160 {}
N 3180 160 3180 310 {}
N 3380 130 3380 220 {}
N 3380 220 3380 310 {}
N 3180 370 3180 400 {}
N 3380 370 3380 400 {}
N 3180 400 3280 400 {}
N 3280 400 3380 400 {}
N 3280 400 3280 430 {}
N 3240 460 3240 530 {}
N 3180 70 3180 0 {}
N 3380 70 3380 0 {}
N 3280 490 3280 560 {}
N 3180 100 3180 70 {}
N 3380 100 3380 70 {}
N 3280 460 3280 490 {}
N 3380 220 3540 220 {}
N 3540 220 3660 220 {}
N 3660 220 3740 220 {}
N 3540 130 3540 220 {}
N 3540 100 3540 70 {}
N 3540 70 3540 0 {}
N 3660 250 3660 220 {}
N 3660 310 3660 370 {}
N 3660 430 3660 470 {}
N 3660 470 3980 470 {}
N 3980 130 3980 470 {}
N 3980 470 4060 470 {}
N 3900 100 3940 100 {}
N 3980 100 3980 70 {}
N 3980 70 3980 0 {}
N 1020 530 1580 530 {}
N 1580 530 2240 530 {}
N 2240 530 3240 530 {}
N -20 0 120 0 {}
N 120 0 300 0 {}
N 300 0 500 0 {}
N 500 0 640 0 {}
N 640 0 980 0 {}
N 980 0 1220 0 {}
N 1220 0 1520 0 {}
N 1520 0 1720 0 {}
N 1720 0 1980 0 {}
N 1980 0 2180 0 {}
N 2180 0 2380 0 {}
N 2380 0 3180 0 {}
N 3180 0 3380 0 {}
N 3380 0 3540 0 {}
N 3540 0 3980 0 {}
N -20 560 120 560 {}
N 120 560 760 560 {}
N 760 560 980 560 {}
N 980 560 1120 560 {}
N 1120 560 1320 560 {}
N 1320 560 1620 560 {}
N 1620 560 2280 560 {}
N 2280 560 2760 560 {}
N 2760 560 2860 560 {}
N 2860 560 3280 560 {}
N 100 870 100 890 {}
N 100 950 100 970 {}
N 100 1030 100 1050 {}
N 270 1050 270 1030 {}
N 270 970 270 950 {}
N 270 890 270 870 {}
N 40 790 100 790 {}
N 100 790 100 810 {}
N 100 1110 100 1160 {}
N 100 1160 160 1160 {}
N 160 1160 270 1160 {}
N 270 1160 270 1110 {}
N 270 1160 340 1160 {}
N 160 1190 160 1160 {}
N 160 1250 160 1400 {}
N 270 810 270 780 {}
N 270 780 500 780 {}
N 500 780 500 810 {}
N 500 840 500 870 {}
N 500 870 500 1400 {}
N 700 870 700 890 {}
N 700 950 700 970 {}
N 700 1030 700 1050 {}
N 700 1110 700 1130 {}
N 700 1190 700 1210 {}
N 870 1210 870 1190 {}
N 870 1130 870 1110 {}
N 870 1050 870 1030 {}
N 870 970 870 950 {}
N 870 890 870 870 {}
N 1040 870 1040 890 {}
N 1040 950 1040 970 {}
N 1040 1030 1040 1050 {}
N 1040 1110 1040 1130 {}
N 1040 1190 1040 1210 {}
N 700 810 700 780 {}
N 700 1270 700 1300 {}
N 700 1300 870 1300 {}
N 870 1300 870 1270 {}
N 870 810 870 780 {}
N 870 780 1040 780 {}
N 1040 780 1040 810 {}
N 1040 1270 1040 1400 {}
N 1300 870 1300 890 {}
N 1300 950 1300 970 {}
N 1300 1030 1300 1050 {}
N 1300 1110 1300 1130 {}
N 1300 1190 1300 1210 {}
N 1470 1210 1470 1190 {}
N 1470 1130 1470 1110 {}
N 1470 1050 1470 1030 {}
N 1470 970 1470 950 {}
N 1470 890 1470 870 {}
N 1640 870 1640 890 {}
N 1640 950 1640 970 {}
N 1640 1030 1640 1050 {}
N 1640 1110 1640 1120 {}
N 1640 1120 1640 1130 {}
N 1300 810 1300 760 {}
N 1300 1270 1300 1300 {}
N 1300 1300 1470 1300 {}
N 1470 1300 1470 1270 {}
N 1470 810 1470 780 {}
N 1470 780 1640 780 {}
N 1640 780 1640 810 {}
N 1640 1120 1940 1120 {}
N 1940 1120 1940 870 {}
N 1640 1190 1640 1240 {}
N 1640 1240 2120 1240 {}
N 2120 1240 2120 870 {}
N 1940 810 1940 760 {}
N 2120 810 2120 760 {}
N -20 760 1300 760 {}
N 1300 760 1940 760 {}
N 1940 760 2120 760 {}
N -20 1400 160 1400 {}
N 160 1400 500 1400 {}
N 500 1400 1040 1400 {}
C {lab_pin.sym} 170 220 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} 260 100 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 300 190 0 1 {name=l3 lab=NWELL}
C {lab_pin.sym} 500 100 0 0 {name=l4 lab=NWELL}
C {lab_pin.sym} 980 100 0 1 {name=l5 lab=NWELL}
C {lab_pin.sym} 940 220 0 0 {name=l6 lab=ENB}
C {lab_pin.sym} 980 220 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 720 460 0 0 {name=l8 lab=ENB}
C {lab_pin.sym} 1220 160 0 1 {name=l9 lab=RT}
C {lab_pin.sym} 1180 220 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 1120 280 0 0 {name=l11 lab=VS}
C {lab_pin.sym} 1080 340 0 0 {name=l12 lab=VCM}
C {lab_pin.sym} 1360 340 0 1 {name=l13 lab=VCM}
C {lab_pin.sym} 1220 100 0 1 {name=l14 lab=NWELL}
C {lab_pin.sym} 1220 220 0 1 {name=l15 lab=NWELL}
C {lab_pin.sym} 1120 340 0 1 {name=l16 lab=NWELL}
C {lab_pin.sym} 1320 340 0 0 {name=l17 lab=NWELL}
C {lab_pin.sym} 1560 160 0 1 {name=l18 lab=OD}
C {lab_pin.sym} 1520 400 0 0 {name=l19 lab=OT}
C {lab_pin.sym} 1520 340 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1720 340 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1480 340 0 0 {name=l22 lab=VHT}
C {lab_pin.sym} 1980 190 0 1 {name=l23 lab=NWELL}
C {lab_pin.sym} 2220 160 0 1 {name=l24 lab=AD}
C {lab_pin.sym} 2180 400 0 0 {name=l25 lab=AT}
C {lab_pin.sym} 2180 340 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 2380 340 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 2140 340 0 0 {name=l28 lab=VCM}
C {lab_pin.sym} 2640 400 0 1 {name=l29 lab=VR1}
C {lab_pin.sym} 2640 270 0 1 {name=l30 lab=VCL}
C {lab_pin.sym} 2720 460 0 0 {name=l31 lab=ENB}
C {lab_pin.sym} 2640 340 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 3220 160 0 1 {name=l33 lab=CD}
C {lab_pin.sym} 3180 400 0 0 {name=l34 lab=CT}
C {lab_pin.sym} 3180 340 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 3380 340 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 3140 340 0 0 {name=l37 lab=NWELL}
C {lab_pin.sym} 3420 340 0 1 {name=l38 lab=VCL}
C {lab_pin.sym} 3500 100 0 0 {name=l39 lab=EN}
C {lab_pin.sym} 460 840 0 0 {name=l40 lab=EN}
C {lab_pin.sym} 700 780 0 0 {name=l41 lab=VR1}
C {lab_pin.sym} 1940 1120 0 1 {name=l42 lab=VHT}
C {lab_pin.sym} 2120 1240 0 1 {name=l43 lab=VCL}
C {lab_pin.sym} -20 760 0 0 {name=l44 lab=VDDA}
C {lab_pin.sym} -20 1400 0 0 {name=l45 lab=VSS}
N 3980 0 4380 0 {}
N 4380 0 4620 0 {}
N 4620 0 4740 0 {}
N 4740 0 4880 0 {}
N 3280 560 4380 560 {}
N 4380 560 4580 560 {}
N 4580 560 4740 560 {}
N 4380 70 4380 0 {}
N 4380 100 4380 70 {}
N 4380 130 4380 400 {}
N 4380 400 4380 430 {}
N 4380 460 4380 490 {}
N 4380 490 4380 560 {}
N 4380 400 4580 400 {}
N 4580 400 4580 430 {}
N 4580 400 4660 400 {}
N 4660 400 4660 460 {}
N 4620 460 4660 460 {}
N 4660 460 4700 460 {}
N 4580 460 4580 490 {}
N 4580 490 4580 560 {}
N 4740 460 4740 490 {}
N 4740 490 4740 560 {}
N 4740 430 4740 320 {}
N 4740 320 4740 160 {}
N 4740 160 4740 130 {}
N 4740 160 4810 160 {}
N 4810 160 4810 100 {}
N 4780 100 4810 100 {}
N 4810 100 4840 100 {}
N 4740 100 4740 70 {}
N 4740 70 4740 0 {}
N 4880 100 4880 70 {}
N 4880 70 4880 0 {}
N 4880 130 4880 220 {}
N 4620 220 4620 0 {}
N 4620 280 4620 320 {}
N 4620 320 4740 320 {}
C {lab_pin.sym} 4340 100 0 0 {name=l90 lab=OD}
C {lab_pin.sym} 4340 460 0 0 {name=l91 lab=NB}
C {lab_pin.sym} 3240 530 0 1 {name=l92 lab=NB}
C {lab_pin.sym} 4880 220 0 1 {name=l93 lab=WELL_DRIVE}
C {lab_pin.sym} 4380 250 0 1 {name=l94 lab=BY}
C {lab_pin.sym} 4740 220 0 1 {name=l95 lab=BZ}
C {lab_pin.sym} 4580 250 0 0 {name=l96 lab=VBP}
C {lab_pin.sym} 4620 250 0 1 {name=l97 lab=NWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 460 0 0 {name=MB2X l=4u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4180 460 0 0 {name=l101 lab=NB}
C {lab_pin.sym} 4220 460 0 1 {name=l102 lab=VSS}
N 4220 490 4120 490 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 520 0 0 {name=MTS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4080 520 0 0 {name=l140 lab=TG}
C {lab_pin.sym} 4120 520 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 4120 550 0 1 {name=l142 lab=VSS}
N 4220 430 4220 400 {}
N 4220 400 4380 400 {}
T {test tail} 2320 600 0 0 0.3 0.3 {}
T {18 units more while TEST_SEL is high,
so that the loop keeps its unity-gain
frequency with the pin's 20 pF on the well} 2980 650 0 0 0.2 0.2 {}
T {tail switch, a few mV at 3 uA} 2980 820 0 0 0.2 0.2 {}
T {MRC, 1/160 of MD (a few nA), charges CTS (0.5 pF) at about 3 mV/us once
the tails run, so that the test tail comes in over tens of us and the clamp
can follow it; SELB resets it at once} 2320 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 700 0 0 {name=MOTX l=4u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2820 830 0 0 {name=MTS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 700 0 0 {name=MSP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 900 0 0 {name=MSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 700 0 0 {name=MRC l=12u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 900 0 0 {name=MRD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2700 860 0 0 {name=CTS model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {ipin.sym} 2320 800 0 0 {name=p14 lab=TEST_SEL}
C {lab_pin.sym} 2840 640 0 1 {name=l98 lab=OT}
C {lab_pin.sym} 2800 700 0 0 {name=l99 lab=NB}
C {lab_pin.sym} 2840 700 0 1 {name=l100 lab=VSS}
C {lab_wire.sym} 2840 765 0 1 {name=l104 lab=TSW}
C {lab_pin.sym} 2840 900 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 2440 640 0 1 {name=l106 lab=VDDA}
C {lab_pin.sym} 2440 700 0 1 {name=l107 lab=VDDA}
C {lab_pin.sym} 2440 930 0 1 {name=l108 lab=VSS}
C {lab_wire.sym} 2480 800 0 1 {name=l109 lab=SELB}
C {lab_pin.sym} 2600 640 0 1 {name=l110 lab=VDDA}
C {lab_pin.sym} 2560 700 0 0 {name=l111 lab=VBP}
C {lab_pin.sym} 2600 700 0 1 {name=l112 lab=NWELL}
C {lab_pin.sym} 2600 930 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2700 890 0 1 {name=l115 lab=VSS}
C {lab_wire.sym} 2650 830 0 1 {name=l116 lab=TG}
N 2840 670 2840 640 {}
N 2840 730 2840 765 {}
N 2840 765 2840 800 {}
N 2840 860 2840 900 {}
N 2840 830 2840 860 {}
N 2440 670 2440 640 {}
N 2440 730 2440 800 {}
N 2440 800 2440 870 {}
N 2440 900 2440 930 {}
N 2320 800 2400 800 {}
N 2400 700 2400 800 {}
N 2400 800 2400 900 {}
N 2440 800 2520 800 {}
N 2520 800 2520 900 {}
N 2520 900 2560 900 {}
N 2600 670 2600 640 {}
N 2600 730 2600 830 {}
N 2600 830 2600 870 {}
N 2600 900 2600 930 {}
N 2600 830 2700 830 {}
N 2700 830 2800 830 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 700 0 0 {name=MPU1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 700 0 0 {name=l143 lab=TEST_SEL}
C {lab_pin.sym} 3420 700 0 1 {name=l144 lab=VDDA}
C {lab_pin.sym} 3420 640 0 1 {name=l145 lab=VDDA}
N 3420 670 3420 640 {}
N 3420 730 3420 765 {}
N 3420 765 2840 765 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 960 0 0 {name=MSH2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 960 0 0 {name=l146 lab=SELB}
C {lab_pin.sym} 3420 960 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 3420 905 0 1 {name=l148 lab=TSW2}
C {lab_pin.sym} 3420 1015 0 1 {name=l149 lab=BY}
N 3420 930 3420 905 {}
N 3420 990 3420 1015 {}
C {lab_wire.sym} 4170 490 0 0 {name=l150 lab=TSW2}
T {while the pin is idle MPU1 holds TSW
at VDDA and MSH2 ties TSW2 to BY,
so that MOTX and MB2X pass nothing
and neither node floats} 3480 780 0 0 0.2 0.2 {}
T {start window} 2900 840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 940 0 0 {name=MWC l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 940 0 0 {name=l151 lab=VBP}
C {lab_pin.sym} 2980 940 0 1 {name=l152 lab=VDDA}
C {lab_pin.sym} 2980 880 0 1 {name=l153 lab=VDDA}
N 2980 910 2980 880 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 1030 0 0 {name=MWN l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 1030 0 0 {name=l154 lab=NB}
C {lab_pin.sym} 2980 1030 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 2980 1090 0 1 {name=l156 lab=VSS}
N 2980 1060 2980 1090 {}
N 2980 970 2980 985 {}
N 2980 985 2980 1000 {}
N 2980 985 3060 985 {}
C {lab_wire.sym} 3030 985 0 1 {name=l157 lab=TOFF}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 940 0 0 {name=MWI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3100 940 0 1 {name=l158 lab=VDDA}
C {lab_pin.sym} 3100 880 0 1 {name=l159 lab=VDDA}
N 3100 910 3100 880 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 1030 0 0 {name=MWI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3100 1030 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 3100 1090 0 1 {name=l161 lab=VSS}
N 3100 1060 3100 1090 {}
N 3060 940 3060 1030 {}
N 3100 970 3100 985 {}
N 3100 985 3100 1000 {}
N 3100 985 3240 985 {}
C {lab_wire.sym} 3190 985 0 1 {name=l162 lab=TOFFB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2960 1180 0 0 {name=MSP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2980 1180 0 1 {name=l163 lab=VDDA}
C {lab_pin.sym} 2980 1130 0 1 {name=l164 lab=VDDA}
N 2980 1150 2980 1130 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2960 1270 0 0 {name=MSN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2980 1270 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 2980 1320 0 1 {name=l166 lab=VSS}
N 2980 1300 2980 1320 {}
N 2940 1180 2920 1180 {}
N 2920 1180 2920 1270 {}
N 2920 1270 2940 1270 {}
C {lab_pin.sym} 2900 1225 0 0 {name=l167 lab=SELB}
N 2900 1225 2920 1225 {}
N 2980 1210 2980 1225 {}
N 2980 1225 2980 1240 {}
N 2980 1225 3180 1225 {}
C {lab_wire.sym} 3100 1225 0 1 {name=l168 lab=SEL}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1255 0 1 {name=MFP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 1255 0 0 {name=l169 lab=VDDA}
N 3240 985 3240 1255 {}
N 3240 1255 3220 1255 {}
C {lab_pin.sym} 3180 1310 0 0 {name=l170 lab=TG}
N 3180 1285 3180 1310 {}
T {MWN, one tail unit on NB, outpulls MWC,
about 1/27 of MD, once the tails carry a fifth
of their current, so TOFF is high while EN is
low and until the tails start, and is driven
at every level of EN while IREF flows} 2640 1380 0 0 0.2 0.2 {}
T {while TOFF is high, MFP joins TG to SEL,
so a pin selected before or with EN brings
the test tail in with MOT at once; long MFP
leaks little into TG once TOFFB is high} 3060 1380 0 0 0.2 0.2 {}
