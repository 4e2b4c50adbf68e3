v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=TOP}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=D9}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=D8}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=D7}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=D6}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=D5}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=D4}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=D3}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=D2}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=D1}
C {ipin.sym} -400 0 0 0 {name=p11 lab=D0}
C {ipin.sym} -400 30 0 0 {name=p12 lab=RST}
C {ipin.sym} -400 60 0 0 {name=p13 lab=SUBREF}
C {ipin.sym} -400 90 0 0 {name=p14 lab=VREF}
C {iopin.sym} -400 120 0 0 {name=p15 lab=VDDA}
C {iopin.sym} -400 150 0 0 {name=p16 lab=VSS}
T {bit buffers and bottom-plate switches} -120 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=D9}
C {lab_pin.sym} 20 -300 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=DRIVE9}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=D9}
C {lab_pin.sym} 20 -200 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=DRIVE9}
C {lab_pin.sym} 20 -170 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=M3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -60 0 0 {name=l9 lab=DRIVE9}
C {lab_pin.sym} 20 -60 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 20 -90 0 1 {name=l11 lab=VREF}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=PLATE9}
T {wider for the 32 Cu load} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 40 0 0 {name=l13 lab=DRIVE9}
C {lab_pin.sym} 20 40 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 20 10 0 1 {name=l15 lab=PLATE9}
C {lab_pin.sym} 20 70 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -300 0 0 {name=l17 lab=D8}
C {lab_pin.sym} 320 -300 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 320 -330 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 320 -270 0 1 {name=l20 lab=DRIVE8}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l21 lab=D8}
C {lab_pin.sym} 320 -200 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 320 -230 0 1 {name=l23 lab=DRIVE8}
C {lab_pin.sym} 320 -170 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -60 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -60 0 0 {name=l25 lab=DRIVE8}
C {lab_pin.sym} 320 -60 0 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 320 -90 0 1 {name=l27 lab=VREF}
C {lab_pin.sym} 320 -30 0 1 {name=l28 lab=PLATE8}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 40 0 0 {name=l29 lab=DRIVE8}
C {lab_pin.sym} 320 40 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 320 10 0 1 {name=l31 lab=PLATE8}
C {lab_pin.sym} 320 70 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l33 lab=D7}
C {lab_pin.sym} 620 -300 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 620 -330 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 620 -270 0 1 {name=l36 lab=DRIVE7}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l37 lab=D7}
C {lab_pin.sym} 620 -200 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 620 -230 0 1 {name=l39 lab=DRIVE7}
C {lab_pin.sym} 620 -170 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -60 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -60 0 0 {name=l41 lab=DRIVE7}
C {lab_pin.sym} 620 -60 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 620 -90 0 1 {name=l43 lab=VREF}
C {lab_pin.sym} 620 -30 0 1 {name=l44 lab=PLATE7}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 40 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 40 0 0 {name=l45 lab=DRIVE7}
C {lab_pin.sym} 620 40 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 620 10 0 1 {name=l47 lab=PLATE7}
C {lab_pin.sym} 620 70 0 1 {name=l48 lab=VSS}
T {minimum size from 8 Cu down} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l49 lab=D6}
C {lab_pin.sym} 920 -300 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 920 -330 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 920 -270 0 1 {name=l52 lab=DRIVE6}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l53 lab=D6}
C {lab_pin.sym} 920 -200 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 920 -230 0 1 {name=l55 lab=DRIVE6}
C {lab_pin.sym} 920 -170 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -60 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -60 0 0 {name=l57 lab=DRIVE6}
C {lab_pin.sym} 920 -60 0 1 {name=l58 lab=VDDA}
C {lab_pin.sym} 920 -90 0 1 {name=l59 lab=VREF}
C {lab_pin.sym} 920 -30 0 1 {name=l60 lab=PLATE6}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 40 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 40 0 0 {name=l61 lab=DRIVE6}
C {lab_pin.sym} 920 40 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 920 10 0 1 {name=l63 lab=PLATE6}
C {lab_pin.sym} 920 70 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l65 lab=D5}
C {lab_pin.sym} 1220 -300 0 1 {name=l66 lab=VDDA}
C {lab_pin.sym} 1220 -330 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 1220 -270 0 1 {name=l68 lab=DRIVE5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l69 lab=D5}
C {lab_pin.sym} 1220 -200 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 1220 -230 0 1 {name=l71 lab=DRIVE5}
C {lab_pin.sym} 1220 -170 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -60 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -60 0 0 {name=l73 lab=DRIVE5}
C {lab_pin.sym} 1220 -60 0 1 {name=l74 lab=VDDA}
C {lab_pin.sym} 1220 -90 0 1 {name=l75 lab=VREF}
C {lab_pin.sym} 1220 -30 0 1 {name=l76 lab=PLATE5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 40 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 40 0 0 {name=l77 lab=DRIVE5}
C {lab_pin.sym} 1220 40 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 1220 10 0 1 {name=l79 lab=PLATE5}
C {lab_pin.sym} 1220 70 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l81 lab=D4}
C {lab_pin.sym} 1520 -300 0 1 {name=l82 lab=VDDA}
C {lab_pin.sym} 1520 -330 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 1520 -270 0 1 {name=l84 lab=DRIVE4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -200 0 0 {name=l85 lab=D4}
C {lab_pin.sym} 1520 -200 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 1520 -230 0 1 {name=l87 lab=DRIVE4}
C {lab_pin.sym} 1520 -170 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -60 0 0 {name=l89 lab=DRIVE4}
C {lab_pin.sym} 1520 -60 0 1 {name=l90 lab=VDDA}
C {lab_pin.sym} 1520 -90 0 1 {name=l91 lab=VREF}
C {lab_pin.sym} 1520 -30 0 1 {name=l92 lab=PLATE4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 40 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 40 0 0 {name=l93 lab=DRIVE4}
C {lab_pin.sym} 1520 40 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1520 10 0 1 {name=l95 lab=PLATE4}
C {lab_pin.sym} 1520 70 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l97 lab=D3}
C {lab_pin.sym} 1820 -300 0 1 {name=l98 lab=VDDA}
C {lab_pin.sym} 1820 -330 0 1 {name=l99 lab=VDDA}
C {lab_pin.sym} 1820 -270 0 1 {name=l100 lab=DRIVE3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -200 0 0 {name=l101 lab=D3}
C {lab_pin.sym} 1820 -200 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 1820 -230 0 1 {name=l103 lab=DRIVE3}
C {lab_pin.sym} 1820 -170 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -60 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sub bits: PMOS doubled, so that the sub plates rise as fast as the top plate falls} 1860 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 1780 -60 0 0 {name=l105 lab=DRIVE3}
C {lab_pin.sym} 1820 -60 0 1 {name=l106 lab=VDDA}
C {lab_pin.sym} 1820 -90 0 1 {name=l107 lab=VREF}
C {lab_pin.sym} 1820 -30 0 1 {name=l108 lab=PLATE3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 40 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 40 0 0 {name=l109 lab=DRIVE3}
C {lab_pin.sym} 1820 40 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1820 10 0 1 {name=l111 lab=PLATE3}
C {lab_pin.sym} 1820 70 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -300 0 0 {name=l113 lab=D2}
C {lab_pin.sym} 2120 -300 0 1 {name=l114 lab=VDDA}
C {lab_pin.sym} 2120 -330 0 1 {name=l115 lab=VDDA}
C {lab_pin.sym} 2120 -270 0 1 {name=l116 lab=DRIVE2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -200 0 0 {name=l117 lab=D2}
C {lab_pin.sym} 2120 -200 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 2120 -230 0 1 {name=l119 lab=DRIVE2}
C {lab_pin.sym} 2120 -170 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -60 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -60 0 0 {name=l121 lab=DRIVE2}
C {lab_pin.sym} 2120 -60 0 1 {name=l122 lab=VDDA}
C {lab_pin.sym} 2120 -90 0 1 {name=l123 lab=VREF}
C {lab_pin.sym} 2120 -30 0 1 {name=l124 lab=PLATE2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 40 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 40 0 0 {name=l125 lab=DRIVE2}
C {lab_pin.sym} 2120 40 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 2120 10 0 1 {name=l127 lab=PLATE2}
C {lab_pin.sym} 2120 70 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -300 0 0 {name=l129 lab=D1}
C {lab_pin.sym} 2420 -300 0 1 {name=l130 lab=VDDA}
C {lab_pin.sym} 2420 -330 0 1 {name=l131 lab=VDDA}
C {lab_pin.sym} 2420 -270 0 1 {name=l132 lab=DRIVE1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 -200 0 0 {name=l133 lab=D1}
C {lab_pin.sym} 2420 -200 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 2420 -230 0 1 {name=l135 lab=DRIVE1}
C {lab_pin.sym} 2420 -170 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -60 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 -60 0 0 {name=l137 lab=DRIVE1}
C {lab_pin.sym} 2420 -60 0 1 {name=l138 lab=VDDA}
C {lab_pin.sym} 2420 -90 0 1 {name=l139 lab=VREF}
C {lab_pin.sym} 2420 -30 0 1 {name=l140 lab=PLATE1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 40 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 40 0 0 {name=l141 lab=DRIVE1}
C {lab_pin.sym} 2420 40 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 2420 10 0 1 {name=l143 lab=PLATE1}
C {lab_pin.sym} 2420 70 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -300 0 0 {name=l145 lab=D0}
C {lab_pin.sym} 2720 -300 0 1 {name=l146 lab=VDDA}
C {lab_pin.sym} 2720 -330 0 1 {name=l147 lab=VDDA}
C {lab_pin.sym} 2720 -270 0 1 {name=l148 lab=DRIVE0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -200 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -200 0 0 {name=l149 lab=D0}
C {lab_pin.sym} 2720 -200 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 2720 -230 0 1 {name=l151 lab=DRIVE0}
C {lab_pin.sym} 2720 -170 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -60 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -60 0 0 {name=l153 lab=DRIVE0}
C {lab_pin.sym} 2720 -60 0 1 {name=l154 lab=VDDA}
C {lab_pin.sym} 2720 -90 0 1 {name=l155 lab=VREF}
C {lab_pin.sym} 2720 -30 0 1 {name=l156 lab=PLATE0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 40 0 0 {name=M40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 40 0 0 {name=l157 lab=DRIVE0}
C {lab_pin.sym} 2720 40 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 2720 10 0 1 {name=l159 lab=PLATE0}
C {lab_pin.sym} 2720 70 0 1 {name=l160 lab=VSS}
T {sub-node reset} -120 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 280 0 0 {name=l161 lab=RST}
C {lab_pin.sym} 20 280 0 1 {name=l162 lab=VDDA}
C {lab_pin.sym} 20 250 0 1 {name=l163 lab=VDDA}
C {lab_pin.sym} 20 310 0 1 {name=l164 lab=RST_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 380 0 0 {name=l165 lab=RST}
C {lab_pin.sym} 20 380 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=l167 lab=RST_N}
C {lab_pin.sym} 20 410 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 380 0 0 {name=l169 lab=RST}
C {lab_pin.sym} 320 380 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 320 350 0 1 {name=l171 lab=SUB}
C {lab_pin.sym} 320 410 0 1 {name=l172 lab=SUBREF}
T {passes SUBREF at VSS on the P side} 360 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 280 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 280 0 0 {name=l173 lab=RST_N}
C {lab_pin.sym} 320 280 0 1 {name=l174 lab=VDDA}
C {lab_pin.sym} 320 250 0 1 {name=l175 lab=SUB}
C {lab_pin.sym} 320 310 0 1 {name=l176 lab=SUBREF}
T {passes SUBREF at VREF on the N side} 360 230 0 0 0.2 0.2 {}
T {main array, one instance per unit} -120 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 620 0 0 {name=C1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 590 0 1 {name=l177 lab=TOP}
C {lab_pin.sym} 0 650 0 1 {name=l178 lab=PLATE9}
T {Cu, 4 x 4 um} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 80 620 0 0 {name=C2 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 590 0 1 {name=l179 lab=TOP}
C {lab_pin.sym} 80 650 0 1 {name=l180 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 160 620 0 0 {name=C3 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 590 0 1 {name=l181 lab=TOP}
C {lab_pin.sym} 160 650 0 1 {name=l182 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 240 620 0 0 {name=C4 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 590 0 1 {name=l183 lab=TOP}
C {lab_pin.sym} 240 650 0 1 {name=l184 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 320 620 0 0 {name=C5 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 590 0 1 {name=l185 lab=TOP}
C {lab_pin.sym} 320 650 0 1 {name=l186 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 400 620 0 0 {name=C6 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 590 0 1 {name=l187 lab=TOP}
C {lab_pin.sym} 400 650 0 1 {name=l188 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 480 620 0 0 {name=C7 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 590 0 1 {name=l189 lab=TOP}
C {lab_pin.sym} 480 650 0 1 {name=l190 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 560 620 0 0 {name=C8 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 590 0 1 {name=l191 lab=TOP}
C {lab_pin.sym} 560 650 0 1 {name=l192 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 640 620 0 0 {name=C9 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 590 0 1 {name=l193 lab=TOP}
C {lab_pin.sym} 640 650 0 1 {name=l194 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 720 620 0 0 {name=C10 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 590 0 1 {name=l195 lab=TOP}
C {lab_pin.sym} 720 650 0 1 {name=l196 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 800 620 0 0 {name=C11 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 590 0 1 {name=l197 lab=TOP}
C {lab_pin.sym} 800 650 0 1 {name=l198 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 880 620 0 0 {name=C12 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 590 0 1 {name=l199 lab=TOP}
C {lab_pin.sym} 880 650 0 1 {name=l200 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 960 620 0 0 {name=C13 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 590 0 1 {name=l201 lab=TOP}
C {lab_pin.sym} 960 650 0 1 {name=l202 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 1040 620 0 0 {name=C14 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 590 0 1 {name=l203 lab=TOP}
C {lab_pin.sym} 1040 650 0 1 {name=l204 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 1120 620 0 0 {name=C15 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 590 0 1 {name=l205 lab=TOP}
C {lab_pin.sym} 1120 650 0 1 {name=l206 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 1200 620 0 0 {name=C16 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 590 0 1 {name=l207 lab=TOP}
C {lab_pin.sym} 1200 650 0 1 {name=l208 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=C17 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l209 lab=TOP}
C {lab_pin.sym} 0 810 0 1 {name=l210 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 80 780 0 0 {name=C18 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 750 0 1 {name=l211 lab=TOP}
C {lab_pin.sym} 80 810 0 1 {name=l212 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 160 780 0 0 {name=C19 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 750 0 1 {name=l213 lab=TOP}
C {lab_pin.sym} 160 810 0 1 {name=l214 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 240 780 0 0 {name=C20 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 750 0 1 {name=l215 lab=TOP}
C {lab_pin.sym} 240 810 0 1 {name=l216 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 320 780 0 0 {name=C21 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l217 lab=TOP}
C {lab_pin.sym} 320 810 0 1 {name=l218 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 400 780 0 0 {name=C22 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 750 0 1 {name=l219 lab=TOP}
C {lab_pin.sym} 400 810 0 1 {name=l220 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 480 780 0 0 {name=C23 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 750 0 1 {name=l221 lab=TOP}
C {lab_pin.sym} 480 810 0 1 {name=l222 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 560 780 0 0 {name=C24 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 750 0 1 {name=l223 lab=TOP}
C {lab_pin.sym} 560 810 0 1 {name=l224 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 640 780 0 0 {name=C25 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l225 lab=TOP}
C {lab_pin.sym} 640 810 0 1 {name=l226 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 720 780 0 0 {name=C26 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 750 0 1 {name=l227 lab=TOP}
C {lab_pin.sym} 720 810 0 1 {name=l228 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 800 780 0 0 {name=C27 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 750 0 1 {name=l229 lab=TOP}
C {lab_pin.sym} 800 810 0 1 {name=l230 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 880 780 0 0 {name=C28 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 750 0 1 {name=l231 lab=TOP}
C {lab_pin.sym} 880 810 0 1 {name=l232 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 960 780 0 0 {name=C29 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 750 0 1 {name=l233 lab=TOP}
C {lab_pin.sym} 960 810 0 1 {name=l234 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 1040 780 0 0 {name=C30 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 750 0 1 {name=l235 lab=TOP}
C {lab_pin.sym} 1040 810 0 1 {name=l236 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 1120 780 0 0 {name=C31 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 750 0 1 {name=l237 lab=TOP}
C {lab_pin.sym} 1120 810 0 1 {name=l238 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 1200 780 0 0 {name=C32 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 750 0 1 {name=l239 lab=TOP}
C {lab_pin.sym} 1200 810 0 1 {name=l240 lab=PLATE9}
C {sg13g2_pr/cap_cmim.sym} 0 940 0 0 {name=C33 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 910 0 1 {name=l241 lab=TOP}
C {lab_pin.sym} 0 970 0 1 {name=l242 lab=PLATE8}
C {sg13g2_pr/cap_cmim.sym} 80 940 0 0 {name=C34 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 910 0 1 {name=l243 lab=TOP}
C {lab_pin.sym} 80 970 0 1 {name=l244 lab=PLATE8}
C {sg13g2_pr/cap_cmim.sym} 160 940 0 0 {name=C35 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 910 0 1 {name=l245 lab=TOP}
C {lab_pin.sym} 160 970 0 1 {name=l246 lab=PLATE8}
C {sg13g2_pr/cap_cmim.sym} 240 940 0 0 {name=C36 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 910 0 1 {name=l247 lab=TOP}
C {lab_pin.sym} 240 970 0 1 {name=l248 lab=PLATE8}
C {sg13g2_pr/cap_cmim.sym} 320 940 0 0 {name=C37 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 910 0 1 {name=l249 lab=TOP}
C {lab_pin.sym} 320 970 0 1 {name=l250 lab=PLATE8}
C {sg13g2_pr/cap_cmim.sym} 400 940 0 0 {name=C38 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 910 0 1 {name=l251 lab=TOP}
C {lab_pin.sym} 400 970 0 1 {name=l252 lab=PLATE8}
C {sg13g2_pr/cap_cmim.sym} 480 940 0 0 {name=C39 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 910 0 1 {name=l253 lab=TOP}
C {lab_pin.sym} 480 970 0 1 {name=l254 lab=PLATE8}
C {sg13g2_pr/cap_cmim.sym} 560 940 0 0 {name=C40 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 910 0 1 {name=l255 lab=TOP}
C {lab_pin.sym} 560 970 0 1 {name=l256 lab=PLATE8}
C {sg13g2_pr/cap_cmim.sym} 640 940 0 0 {name=C41 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 910 0 1 {name=l257 lab=TOP}
C {lab_pin.sym} 640 970 0 1 {name=l258 lab=PLATE8}
C {sg13g2_pr/cap_cmim.sym} 720 940 0 0 {name=C42 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 910 0 1 {name=l259 lab=TOP}
C {lab_pin.sym} 720 970 0 1 {name=l260 lab=PLATE8}
C {sg13g2_pr/cap_cmim.sym} 800 940 0 0 {name=C43 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 910 0 1 {name=l261 lab=TOP}
C {lab_pin.sym} 800 970 0 1 {name=l262 lab=PLATE8}
C {sg13g2_pr/cap_cmim.sym} 880 940 0 0 {name=C44 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 880 910 0 1 {name=l263 lab=TOP}
C {lab_pin.sym} 880 970 0 1 {name=l264 lab=PLATE8}
C {sg13g2_pr/cap_cmim.sym} 960 940 0 0 {name=C45 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 910 0 1 {name=l265 lab=TOP}
C {lab_pin.sym} 960 970 0 1 {name=l266 lab=PLATE8}
C {sg13g2_pr/cap_cmim.sym} 1040 940 0 0 {name=C46 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 910 0 1 {name=l267 lab=TOP}
C {lab_pin.sym} 1040 970 0 1 {name=l268 lab=PLATE8}
C {sg13g2_pr/cap_cmim.sym} 1120 940 0 0 {name=C47 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 910 0 1 {name=l269 lab=TOP}
C {lab_pin.sym} 1120 970 0 1 {name=l270 lab=PLATE8}
C {sg13g2_pr/cap_cmim.sym} 1200 940 0 0 {name=C48 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 910 0 1 {name=l271 lab=TOP}
C {lab_pin.sym} 1200 970 0 1 {name=l272 lab=PLATE8}
C {sg13g2_pr/cap_cmim.sym} 0 1100 0 0 {name=C49 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 1 {name=l273 lab=TOP}
C {lab_pin.sym} 0 1130 0 1 {name=l274 lab=PLATE7}
C {sg13g2_pr/cap_cmim.sym} 80 1100 0 0 {name=C50 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 1070 0 1 {name=l275 lab=TOP}
C {lab_pin.sym} 80 1130 0 1 {name=l276 lab=PLATE7}
C {sg13g2_pr/cap_cmim.sym} 160 1100 0 0 {name=C51 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 1070 0 1 {name=l277 lab=TOP}
C {lab_pin.sym} 160 1130 0 1 {name=l278 lab=PLATE7}
C {sg13g2_pr/cap_cmim.sym} 240 1100 0 0 {name=C52 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1070 0 1 {name=l279 lab=TOP}
C {lab_pin.sym} 240 1130 0 1 {name=l280 lab=PLATE7}
C {sg13g2_pr/cap_cmim.sym} 320 1100 0 0 {name=C53 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l281 lab=TOP}
C {lab_pin.sym} 320 1130 0 1 {name=l282 lab=PLATE7}
C {sg13g2_pr/cap_cmim.sym} 400 1100 0 0 {name=C54 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1070 0 1 {name=l283 lab=TOP}
C {lab_pin.sym} 400 1130 0 1 {name=l284 lab=PLATE7}
C {sg13g2_pr/cap_cmim.sym} 480 1100 0 0 {name=C55 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1070 0 1 {name=l285 lab=TOP}
C {lab_pin.sym} 480 1130 0 1 {name=l286 lab=PLATE7}
C {sg13g2_pr/cap_cmim.sym} 560 1100 0 0 {name=C56 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 1070 0 1 {name=l287 lab=TOP}
C {lab_pin.sym} 560 1130 0 1 {name=l288 lab=PLATE7}
C {sg13g2_pr/cap_cmim.sym} 0 1260 0 0 {name=C57 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1230 0 1 {name=l289 lab=TOP}
C {lab_pin.sym} 0 1290 0 1 {name=l290 lab=PLATE6}
C {sg13g2_pr/cap_cmim.sym} 80 1260 0 0 {name=C58 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 1230 0 1 {name=l291 lab=TOP}
C {lab_pin.sym} 80 1290 0 1 {name=l292 lab=PLATE6}
C {sg13g2_pr/cap_cmim.sym} 160 1260 0 0 {name=C59 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 1230 0 1 {name=l293 lab=TOP}
C {lab_pin.sym} 160 1290 0 1 {name=l294 lab=PLATE6}
C {sg13g2_pr/cap_cmim.sym} 240 1260 0 0 {name=C60 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1230 0 1 {name=l295 lab=TOP}
C {lab_pin.sym} 240 1290 0 1 {name=l296 lab=PLATE6}
C {sg13g2_pr/cap_cmim.sym} 0 1420 0 0 {name=C61 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1390 0 1 {name=l297 lab=TOP}
C {lab_pin.sym} 0 1450 0 1 {name=l298 lab=PLATE5}
C {sg13g2_pr/cap_cmim.sym} 80 1420 0 0 {name=C62 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 1390 0 1 {name=l299 lab=TOP}
C {lab_pin.sym} 80 1450 0 1 {name=l300 lab=PLATE5}
C {sg13g2_pr/cap_cmim.sym} 0 1580 0 0 {name=C63 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1550 0 1 {name=l301 lab=TOP}
C {lab_pin.sym} 0 1610 0 1 {name=l302 lab=PLATE4}
T {bridge, sub array and termination} -120 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1780 0 0 {name=C64 model=cap_cmim w=4.22e-6 l=4.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1750 0 1 {name=l303 lab=TOP}
C {lab_pin.sym} 0 1810 0 1 {name=l304 lab=SUB}
T {(16 Cu + sub-node parasitic) / 15, from the dac bench weights on the extraction} 40 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1900 0 0 {name=C65 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1870 0 1 {name=l305 lab=SUB}
C {lab_pin.sym} 0 1930 0 1 {name=l306 lab=PLATE3}
C {sg13g2_pr/cap_cmim.sym} 80 1900 0 0 {name=C66 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 1870 0 1 {name=l307 lab=SUB}
C {lab_pin.sym} 80 1930 0 1 {name=l308 lab=PLATE3}
C {sg13g2_pr/cap_cmim.sym} 160 1900 0 0 {name=C67 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 1870 0 1 {name=l309 lab=SUB}
C {lab_pin.sym} 160 1930 0 1 {name=l310 lab=PLATE3}
C {sg13g2_pr/cap_cmim.sym} 240 1900 0 0 {name=C68 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 1870 0 1 {name=l311 lab=SUB}
C {lab_pin.sym} 240 1930 0 1 {name=l312 lab=PLATE3}
C {sg13g2_pr/cap_cmim.sym} 320 1900 0 0 {name=C69 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1870 0 1 {name=l313 lab=SUB}
C {lab_pin.sym} 320 1930 0 1 {name=l314 lab=PLATE3}
C {sg13g2_pr/cap_cmim.sym} 400 1900 0 0 {name=C70 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1870 0 1 {name=l315 lab=SUB}
C {lab_pin.sym} 400 1930 0 1 {name=l316 lab=PLATE3}
C {sg13g2_pr/cap_cmim.sym} 480 1900 0 0 {name=C71 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 480 1870 0 1 {name=l317 lab=SUB}
C {lab_pin.sym} 480 1930 0 1 {name=l318 lab=PLATE3}
C {sg13g2_pr/cap_cmim.sym} 560 1900 0 0 {name=C72 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 1870 0 1 {name=l319 lab=SUB}
C {lab_pin.sym} 560 1930 0 1 {name=l320 lab=PLATE3}
C {sg13g2_pr/cap_cmim.sym} 0 2060 0 0 {name=C73 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2030 0 1 {name=l321 lab=SUB}
C {lab_pin.sym} 0 2090 0 1 {name=l322 lab=PLATE2}
C {sg13g2_pr/cap_cmim.sym} 80 2060 0 0 {name=C74 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 2030 0 1 {name=l323 lab=SUB}
C {lab_pin.sym} 80 2090 0 1 {name=l324 lab=PLATE2}
C {sg13g2_pr/cap_cmim.sym} 160 2060 0 0 {name=C75 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 160 2030 0 1 {name=l325 lab=SUB}
C {lab_pin.sym} 160 2090 0 1 {name=l326 lab=PLATE2}
C {sg13g2_pr/cap_cmim.sym} 240 2060 0 0 {name=C76 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 240 2030 0 1 {name=l327 lab=SUB}
C {lab_pin.sym} 240 2090 0 1 {name=l328 lab=PLATE2}
C {sg13g2_pr/cap_cmim.sym} 0 2220 0 0 {name=C77 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2190 0 1 {name=l329 lab=SUB}
C {lab_pin.sym} 0 2250 0 1 {name=l330 lab=PLATE1}
C {sg13g2_pr/cap_cmim.sym} 80 2220 0 0 {name=C78 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 2190 0 1 {name=l331 lab=SUB}
C {lab_pin.sym} 80 2250 0 1 {name=l332 lab=PLATE1}
C {sg13g2_pr/cap_cmim.sym} 0 2380 0 0 {name=C79 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2350 0 1 {name=l333 lab=SUB}
C {lab_pin.sym} 0 2410 0 1 {name=l334 lab=PLATE0}
C {sg13g2_pr/cap_cmim.sym} 0 2540 0 0 {name=C80 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2510 0 1 {name=l335 lab=SUB}
C {lab_pin.sym} 0 2570 0 1 {name=l336 lab=VSS}
T {termination} 40 2480 0 0 0.2 0.2 {}
