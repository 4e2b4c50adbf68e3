v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 20 -80 0 0 {name=p1 lab=INP}
C {ipin.sym} 20 -140 0 0 {name=p2 lab=INN}
C {ipin.sym} -980 -260 0 0 {name=p3 lab=CLK}
C {opin.sym} 2660 -260 0 0 {name=p4 lab=OUTP}
C {opin.sym} 2380 -260 0 0 {name=p5 lab=OUTN}
C {ipin.sym} 120 -320 0 0 {name=p6 lab=VBP}
C {iopin.sym} -1000 -380 0 0 {name=p7 lab=NWELL}
C {iopin.sym} 140 -390 0 1 {name=p8 lab=VTAIL}
C {iopin.sym} -940 -440 0 1 {name=p9 lab=VDDA}
C {iopin.sym} -940 140 0 1 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -320 0 0 {name=M1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -220 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -80 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -80 0 1 {name=M4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 60 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 60 0 1 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -80 60 0 0 {name=C14 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 460 60 0 0 {name=C15 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -320 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -320 0 1 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -320 0 1 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -320 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 1 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -60 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -60 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -320 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -320 0 1 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -200 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -80 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -320 0 1 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -320 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -200 0 1 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -80 0 1 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -320 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -200 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -320 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -200 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -880 -320 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 -200 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -640 -320 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -320 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -320 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -200 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 -100 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -280 0 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock} -920 -520 0 0 0.3 0.3 {}
T {tail enable} -660 -520 0 0 0.3 0.3 {}
T {first stage} 100 -520 0 0 0.3 0.3 {}
T {second stage} 640 -520 0 0 0.3 0.3 {}
T {SR latch} 1440 -520 0 0 0.3 0.3 {}
T {1:1 with the well_bias diode, 8 um2
and L = 2 um for mismatch and DIBL} 300 -350 0 0 0.2 0.2 {}
T {series clock switch keeps VBP static,
wide to spare the tail headroom} 300 -235 0 0 0.2 0.2 {}
T {kept small, because its gate current
discharges the top plates
(offset sigma near 3 mV)} 420 -125 0 0 0.2 0.2 {}
T {C14 and C15 set the charge integrated before the
latch fires, and so the input noise, which is
highest at ff_hot} 560 35 0 0 0.2 0.2 {}
T {input devices are the latch tail,
off while D1 and D2 reset} 1160 -95 0 0 0.2 0.2 {}
T {LN low sets Q, LP low resets it, both high during reset holds the decision} 1440 170 0 0 0.2 0.2 {}
T {M2 opens as soon as LP or LN falls. Left on, the tail would charge D1, D2 and the pair's channel
to VDDA in every cycle, which is seven times the charge that the decision needs.} -600 170 0 0 0.2 0.2 {}
N -900 -320 -900 -260 {}
N -900 -260 -900 -200 {}
N -980 -260 -900 -260 {}
N -860 -290 -860 -260 {}
N -860 -260 -860 -230 {}
N -860 -260 -810 -260 {}
N -860 -350 -860 -440 {}
N -620 -350 -620 -440 {}
N -440 -350 -440 -440 {}
N -260 -350 -260 -440 {}
N -860 -170 -860 140 {}
N -860 -200 -860 -170 {}
N -620 -290 -620 -260 {}
N -440 -290 -440 -260 {}
N -260 -290 -260 -260 {}
N -620 -260 -440 -260 {}
N -440 -260 -260 -260 {}
N -260 -230 -260 -260 {}
N -260 -170 -260 -130 {}
N -260 -70 -260 -30 {}
N -260 30 -260 140 {}
N -260 0 -260 30 {}
N 140 -390 220 -390 {}
N 220 -390 220 -350 {}
N 120 -320 180 -320 {}
N 220 -290 220 -270 {}
N 220 -270 220 -250 {}
N 220 -190 220 -150 {}
N 220 -150 220 -110 {}
N -260 -260 150 -260 {}
N 150 -260 150 -220 {}
N 150 -220 180 -220 {}
N 120 -110 220 -110 {}
N 220 -110 320 -110 {}
N 20 -80 80 -80 {}
N 20 -140 400 -140 {}
N 400 -140 400 -80 {}
N 400 -80 360 -80 {}
N 120 -50 120 -20 {}
N 120 -20 120 0 {}
N 120 0 120 30 {}
N 320 -50 320 0 {}
N 320 0 320 30 {}
N 120 0 -80 0 {}
N -80 0 -80 30 {}
N 320 0 460 0 {}
N 460 0 460 30 {}
N 120 60 120 90 {}
N 320 60 320 90 {}
N -80 90 -80 140 {}
N 120 90 120 140 {}
N 320 90 320 140 {}
N 460 90 460 140 {}
N 880 -290 880 -270 {}
N 880 -270 880 -230 {}
N 680 -290 680 -270 {}
N 680 -270 880 -270 {}
N 880 -270 1040 -270 {}
N 1080 -290 1080 -250 {}
N 1080 -250 1080 -230 {}
N 1300 -290 1300 -250 {}
N 1300 -250 1080 -250 {}
N 1080 -250 920 -250 {}
N 920 -320 920 -250 {}
N 920 -250 920 -200 {}
N 1040 -320 1040 -270 {}
N 1040 -270 1040 -200 {}
N 880 -170 880 -90 {}
N 1080 -170 1080 -90 {}
N 120 -20 800 -20 {}
N 800 -20 800 -60 {}
N 800 -60 840 -60 {}
N 460 0 1000 0 {}
N 1000 0 1000 -60 {}
N 1000 -60 1040 -60 {}
N 680 -350 680 -440 {}
N 880 -350 880 -440 {}
N 1080 -350 1080 -440 {}
N 1300 -350 1300 -440 {}
N 880 -30 880 140 {}
N 1080 -30 1080 140 {}
N 880 -60 880 -30 {}
N 1080 -60 1080 -30 {}
N 1460 -320 1460 -260 {}
N 1460 -260 1460 -200 {}
N 1460 -260 1440 -260 {}
N 1500 -290 1500 -250 {}
N 1500 -250 1500 -230 {}
N 1700 -290 1700 -250 {}
N 1500 -250 1700 -250 {}
N 1500 -170 1500 -110 {}
N 2140 -320 2140 -260 {}
N 2140 -260 2140 -200 {}
N 2140 -260 2160 -260 {}
N 2100 -290 2100 -270 {}
N 2100 -270 2100 -230 {}
N 1900 -290 1900 -270 {}
N 1900 -270 2100 -270 {}
N 2100 -170 2100 -110 {}
N 1700 -250 1810 -250 {}
N 1810 -320 1810 -250 {}
N 1810 -250 1810 0 {}
N 1810 -320 1860 -320 {}
N 1900 -270 1770 -270 {}
N 1770 -320 1770 -270 {}
N 1770 -270 1770 20 {}
N 1770 -320 1740 -320 {}
N 1770 20 1440 20 {}
N 1440 20 1440 -80 {}
N 1440 -80 1460 -80 {}
N 1810 0 2160 0 {}
N 2160 0 2160 -80 {}
N 2160 -80 2140 -80 {}
N 1500 -350 1500 -440 {}
N 1700 -350 1700 -440 {}
N 1900 -350 1900 -440 {}
N 2100 -350 2100 -440 {}
N 1500 -50 1500 140 {}
N 2100 -50 2100 140 {}
N 1500 -80 1500 -50 {}
N 2100 -80 2100 -50 {}
N 2260 -320 2260 -260 {}
N 2260 -260 2260 -200 {}
N 2160 0 2240 0 {}
N 2240 0 2240 -260 {}
N 2240 -260 2260 -260 {}
N 2300 -290 2300 -260 {}
N 2300 -260 2300 -230 {}
N 2300 -260 2380 -260 {}
N 2540 -320 2540 -260 {}
N 2540 -260 2540 -200 {}
N 1770 20 2520 20 {}
N 2520 20 2520 -260 {}
N 2520 -260 2540 -260 {}
N 2580 -290 2580 -260 {}
N 2580 -260 2580 -230 {}
N 2580 -260 2660 -260 {}
N 2580 -350 2580 -440 {}
N 2300 -350 2300 -440 {}
N 2580 -170 2580 140 {}
N 2580 -200 2580 -170 {}
N 2300 -170 2300 140 {}
N 2300 -200 2300 -170 {}
N -940 -440 -860 -440 {}
N -860 -440 -620 -440 {}
N -620 -440 -440 -440 {}
N -440 -440 -260 -440 {}
N -260 -440 680 -440 {}
N 680 -440 880 -440 {}
N 880 -440 1080 -440 {}
N 1080 -440 1300 -440 {}
N 1300 -440 1500 -440 {}
N 1500 -440 1700 -440 {}
N 1700 -440 1900 -440 {}
N 1900 -440 2100 -440 {}
N 2100 -440 2300 -440 {}
N 2300 -440 2580 -440 {}
N -940 140 -860 140 {}
N -860 140 -260 140 {}
N -260 140 -80 140 {}
N -80 140 120 140 {}
N 120 140 320 140 {}
N 320 140 460 140 {}
N 460 140 880 140 {}
N 880 140 1080 140 {}
N 1080 140 1500 140 {}
N 1500 140 2100 140 {}
N 2100 140 2300 140 {}
N 2300 140 2580 140 {}
C {lab_pin.sym} -810 -260 0 1 {name=l1 lab=CLKB}
C {lab_pin.sym} -860 -320 0 1 {name=l2 lab=NWELL}
C {lab_pin.sym} -660 -320 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} -480 -320 0 0 {name=l4 lab=LP}
C {lab_pin.sym} -300 -320 0 0 {name=l5 lab=LN}
C {lab_pin.sym} -300 -200 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} -300 -100 0 0 {name=l7 lab=LP}
C {lab_pin.sym} -300 0 0 0 {name=l8 lab=LN}
C {lab_pin.sym} -620 -320 0 1 {name=l9 lab=NWELL}
C {lab_pin.sym} -440 -320 0 1 {name=l10 lab=NWELL}
C {lab_pin.sym} -260 -320 0 1 {name=l11 lab=NWELL}
C {lab_pin.sym} -260 -200 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} -260 -100 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 220 -270 0 1 {name=l14 lab=TS}
C {lab_pin.sym} 150 -260 1 0 {name=l15 lab=TAILB}
C {lab_pin.sym} 220 -320 0 1 {name=l16 lab=NWELL}
C {lab_pin.sym} 220 -220 0 1 {name=l17 lab=NWELL}
C {lab_pin.sym} 120 -80 0 1 {name=l18 lab=NWELL}
C {lab_pin.sym} 320 -80 0 0 {name=l19 lab=NWELL}
C {lab_pin.sym} 120 0 0 0 {name=l20 lab=D1}
C {lab_pin.sym} 320 0 0 1 {name=l21 lab=D2}
C {lab_pin.sym} 80 60 0 0 {name=l22 lab=CLKB}
C {lab_pin.sym} 360 60 0 1 {name=l23 lab=CLKB}
C {lab_pin.sym} 640 -320 0 0 {name=l24 lab=CLK}
C {lab_pin.sym} 1340 -320 0 1 {name=l25 lab=CLK}
C {lab_pin.sym} 680 -270 0 0 {name=l26 lab=LP}
C {lab_pin.sym} 1300 -250 0 1 {name=l27 lab=LN}
C {lab_pin.sym} 680 -320 0 1 {name=l28 lab=NWELL}
C {lab_pin.sym} 880 -320 0 0 {name=l29 lab=NWELL}
C {lab_pin.sym} 1080 -320 0 1 {name=l30 lab=NWELL}
C {lab_pin.sym} 1300 -320 0 0 {name=l31 lab=NWELL}
C {lab_pin.sym} 880 -200 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1080 -200 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1440 -260 0 0 {name=l34 lab=LN}
C {lab_pin.sym} 2160 -260 0 1 {name=l35 lab=LP}
C {lab_pin.sym} 1500 -320 0 1 {name=l36 lab=NWELL}
C {lab_pin.sym} 1700 -320 0 0 {name=l37 lab=NWELL}
C {lab_pin.sym} 1900 -320 0 1 {name=l38 lab=NWELL}
C {lab_pin.sym} 2100 -320 0 0 {name=l39 lab=NWELL}
C {lab_pin.sym} 1500 -200 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 2100 -200 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 2580 -320 0 1 {name=l42 lab=NWELL}
C {lab_pin.sym} 2300 -320 0 1 {name=l43 lab=NWELL}
C {lab_pin.sym} 220 -150 0 1 {name=l90 lab=VS}
C {lab_pin.sym} 1600 -250 1 0 {name=l100 lab=Q}
C {lab_pin.sym} 2000 -270 1 0 {name=l101 lab=QB}
