v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=CLK}
C {opin.sym} -600 -280 0 0 {name=p4 lab=OUTP}
C {opin.sym} -600 -240 0 0 {name=p5 lab=OUTN}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=VBP}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=NWELL}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=VTAIL}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=VDDA}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=VSS}
T {first stage} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -350 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -380 0 1 {name=l2 lab=VTAIL}
C {lab_pin.sym} 20 -320 0 1 {name=l3 lab=TS}
C {lab_pin.sym} 20 -350 0 1 {name=l4 lab=NWELL}
T {1:1 with the well_bias diode, 8 um2 and L = 2 um for mismatch and DIBL} 60 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l5 lab=TAILB}
C {lab_pin.sym} 20 -230 0 1 {name=l6 lab=TS}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=VS}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=NWELL}
T {series clock switch keeps VBP static, wide to spare the tail headroom} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -50 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -50 0 0 {name=l9 lab=INP}
C {lab_pin.sym} -80 -80 0 1 {name=l10 lab=VS}
C {lab_pin.sym} -80 -20 0 1 {name=l11 lab=D1}
C {lab_pin.sym} -80 -50 0 1 {name=l12 lab=NWELL}
T {kept small, because its gate current discharges the top plates (offset sigma near 3 mV)} -40 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -50 0 0 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -50 0 0 {name=l13 lab=INN}
C {lab_pin.sym} 220 -80 0 1 {name=l14 lab=VS}
C {lab_pin.sym} 220 -20 0 1 {name=l15 lab=D2}
C {lab_pin.sym} 220 -50 0 1 {name=l16 lab=NWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 100 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 100 0 0 {name=l17 lab=CLKB}
C {lab_pin.sym} -80 70 0 1 {name=l18 lab=D1}
C {lab_pin.sym} -80 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -80 100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l21 lab=CLKB}
C {lab_pin.sym} 220 70 0 1 {name=l22 lab=D2}
C {lab_pin.sym} 220 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 560 100 0 0 {name=C14 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 70 0 1 {name=l33 lab=D1}
C {lab_pin.sym} 560 130 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 660 100 0 0 {name=C15 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 70 0 1 {name=l35 lab=D2}
C {lab_pin.sym} 660 130 0 1 {name=l36 lab=VSS}
T {C14 and C15 set the charge integrated before the latch fires, and so the input noise, which is highest at ff_hot} 0 200 0 0 0.2 0.2 {}
T {second stage} 800 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -350 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -350 0 0 {name=l37 lab=CLK}
C {lab_pin.sym} 820 -380 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 820 -320 0 1 {name=l39 lab=LP}
C {lab_pin.sym} 820 -350 0 1 {name=l40 lab=NWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -350 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -350 0 0 {name=l41 lab=CLK}
C {lab_pin.sym} 1120 -380 0 1 {name=l42 lab=VDDA}
C {lab_pin.sym} 1120 -320 0 1 {name=l43 lab=LN}
C {lab_pin.sym} 1120 -350 0 1 {name=l44 lab=NWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l45 lab=LN}
C {lab_pin.sym} 820 -230 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} 820 -170 0 1 {name=l47 lab=LP}
C {lab_pin.sym} 820 -200 0 1 {name=l48 lab=NWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -200 0 0 {name=l49 lab=LP}
C {lab_pin.sym} 1120 -230 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 1120 -170 0 1 {name=l51 lab=LN}
C {lab_pin.sym} 1120 -200 0 1 {name=l52 lab=NWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -50 0 0 {name=l53 lab=LN}
C {lab_pin.sym} 820 -80 0 1 {name=l54 lab=LP}
C {lab_pin.sym} 820 -20 0 1 {name=l55 lab=X1}
C {lab_pin.sym} 820 -50 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -50 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -50 0 0 {name=l57 lab=LP}
C {lab_pin.sym} 1120 -80 0 1 {name=l58 lab=LN}
C {lab_pin.sym} 1120 -20 0 1 {name=l59 lab=X2}
C {lab_pin.sym} 1120 -50 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l61 lab=D1}
C {lab_pin.sym} 820 70 0 1 {name=l62 lab=X1}
C {lab_pin.sym} 820 130 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l64 lab=VSS}
T {input devices are the latch tail, off while D1 and D2 reset} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 100 0 0 {name=l65 lab=D2}
C {lab_pin.sym} 1120 70 0 1 {name=l66 lab=X2}
C {lab_pin.sym} 1120 130 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1120 100 0 1 {name=l68 lab=VSS}
T {SR latch} 1700 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -350 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -350 0 0 {name=l77 lab=LN}
C {lab_pin.sym} 1720 -380 0 1 {name=l78 lab=VDDA}
C {lab_pin.sym} 1720 -320 0 1 {name=l79 lab=Q}
C {lab_pin.sym} 1720 -350 0 1 {name=l80 lab=NWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -350 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1830 -350 0 0 {name=l81 lab=QB}
C {lab_pin.sym} 1870 -380 0 1 {name=l82 lab=VDDA}
C {lab_pin.sym} 1870 -320 0 1 {name=l83 lab=Q}
C {lab_pin.sym} 1870 -350 0 1 {name=l84 lab=NWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -200 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -200 0 0 {name=l85 lab=LN}
C {lab_pin.sym} 1720 -230 0 1 {name=l86 lab=Q}
C {lab_pin.sym} 1720 -170 0 1 {name=l87 lab=Y1}
C {lab_pin.sym} 1720 -200 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -50 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -50 0 0 {name=l89 lab=QB}
C {lab_pin.sym} 1720 -80 0 1 {name=l90 lab=Y1}
C {lab_pin.sym} 1720 -20 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1720 -50 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -350 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -350 0 0 {name=l93 lab=LP}
C {lab_pin.sym} 2120 -380 0 1 {name=l94 lab=VDDA}
C {lab_pin.sym} 2120 -320 0 1 {name=l95 lab=QB}
C {lab_pin.sym} 2120 -350 0 1 {name=l96 lab=NWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -350 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 -350 0 0 {name=l97 lab=Q}
C {lab_pin.sym} 2270 -380 0 1 {name=l98 lab=VDDA}
C {lab_pin.sym} 2270 -320 0 1 {name=l99 lab=QB}
C {lab_pin.sym} 2270 -350 0 1 {name=l100 lab=NWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -200 0 0 {name=l101 lab=LP}
C {lab_pin.sym} 2120 -230 0 1 {name=l102 lab=QB}
C {lab_pin.sym} 2120 -170 0 1 {name=l103 lab=Y2}
C {lab_pin.sym} 2120 -200 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -50 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -50 0 0 {name=l105 lab=Q}
C {lab_pin.sym} 2120 -80 0 1 {name=l106 lab=Y2}
C {lab_pin.sym} 2120 -20 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2120 -50 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -350 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2480 -350 0 0 {name=l109 lab=QB}
C {lab_pin.sym} 2520 -380 0 1 {name=l110 lab=VDDA}
C {lab_pin.sym} 2520 -320 0 1 {name=l111 lab=OUTP}
C {lab_pin.sym} 2520 -350 0 1 {name=l112 lab=NWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -200 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2480 -200 0 0 {name=l113 lab=QB}
C {lab_pin.sym} 2520 -230 0 1 {name=l114 lab=OUTP}
C {lab_pin.sym} 2520 -170 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2520 -200 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -350 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2680 -350 0 0 {name=l117 lab=Q}
C {lab_pin.sym} 2720 -380 0 1 {name=l118 lab=VDDA}
C {lab_pin.sym} 2720 -320 0 1 {name=l119 lab=OUTN}
C {lab_pin.sym} 2720 -350 0 1 {name=l120 lab=NWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -200 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 -200 0 0 {name=l121 lab=Q}
C {lab_pin.sym} 2720 -230 0 1 {name=l122 lab=OUTN}
C {lab_pin.sym} 2720 -170 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2720 -200 0 1 {name=l124 lab=VSS}
T {LN low sets Q, LP low resets it, both high during reset holds the decision} 1700 180 0 0 0.2 0.2 {}
T {clock} 800 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 420 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 420 0 0 {name=l133 lab=CLK}
C {lab_pin.sym} 820 390 0 1 {name=l134 lab=VDDA}
C {lab_pin.sym} 820 450 0 1 {name=l135 lab=CLKB}
C {lab_pin.sym} 820 420 0 1 {name=l136 lab=NWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 570 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 570 0 0 {name=l137 lab=CLK}
C {lab_pin.sym} 820 540 0 1 {name=l138 lab=CLKB}
C {lab_pin.sym} 820 600 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 820 570 0 1 {name=l140 lab=VSS}
T {tail enable} 1400 300 0 0 0.3 0.3 {}
T {M2 opens as soon as LP or LN falls. Left on, the tail would charge D1, D2 and the pair's channel} 1400 340 0 0 0.2 0.2 {}
T {to VDDA in every cycle, which is seven times the charge that the decision needs.} 1400 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 450 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 450 0 0 {name=l143 lab=CLK}
C {lab_pin.sym} 1420 420 0 1 {name=l144 lab=VDDA}
C {lab_pin.sym} 1420 480 0 1 {name=l145 lab=TAILB}
C {lab_pin.sym} 1420 450 0 1 {name=l146 lab=NWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 450 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1530 450 0 0 {name=l147 lab=LP}
C {lab_pin.sym} 1570 420 0 1 {name=l148 lab=VDDA}
C {lab_pin.sym} 1570 480 0 1 {name=l149 lab=TAILB}
C {lab_pin.sym} 1570 450 0 1 {name=l150 lab=NWELL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 450 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 450 0 0 {name=l151 lab=LN}
C {lab_pin.sym} 1720 420 0 1 {name=l152 lab=VDDA}
C {lab_pin.sym} 1720 480 0 1 {name=l153 lab=TAILB}
C {lab_pin.sym} 1720 450 0 1 {name=l154 lab=NWELL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 600 0 0 {name=l155 lab=CLK}
C {lab_pin.sym} 1420 570 0 1 {name=l156 lab=TAILB}
C {lab_pin.sym} 1420 630 0 1 {name=l157 lab=Z1}
C {lab_pin.sym} 1420 600 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 750 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 750 0 0 {name=l159 lab=LP}
C {lab_pin.sym} 1420 720 0 1 {name=l160 lab=Z1}
C {lab_pin.sym} 1420 780 0 1 {name=l161 lab=Z2}
C {lab_pin.sym} 1420 750 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 900 0 0 {name=l163 lab=LN}
C {lab_pin.sym} 1420 870 0 1 {name=l164 lab=Z2}
C {lab_pin.sym} 1420 930 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 1420 900 0 1 {name=l166 lab=VSS}
