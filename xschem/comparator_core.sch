v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=INN}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=CLK}
C {opin.sym} -700 -280 0 0 {name=p4 lab=OUTP}
C {opin.sym} -700 -240 0 0 {name=p5 lab=OUTN}
C {opin.sym} -700 -200 0 0 {name=p6 lab=VCM}
C {ipin.sym} -700 -160 0 0 {name=p7 lab=VREF}
C {iopin.sym} -700 -120 0 0 {name=p8 lab=IREF}
C {ipin.sym} -700 -80 0 0 {name=p9 lab=EN}
C {ipin.sym} -700 320 0 0 {name=p19 lab=TEST_SEL}
C {iopin.sym} -700 -40 0 0 {name=p10 lab=NWELL}
C {opin.sym} -700 0 0 0 {name=p11 lab=WELL_DRIVE}
C {opin.sym} -700 40 0 0 {name=p12 lab=REF_DRIVE}
C {ipin.sym} -700 80 0 0 {name=p13 lab=REF_GATE}
C {opin.sym} -700 120 0 0 {name=p14 lab=CLAMP_DRIVE}
C {ipin.sym} -700 160 0 0 {name=p15 lab=CLAMP_GATE}
C {iopin.sym} -700 200 0 0 {name=p16 lab=VTAIL}
C {iopin.sym} -700 240 0 0 {name=p17 lab=VDDA}
C {iopin.sym} -700 280 0 0 {name=p18 lab=VSS}
C {comparator.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -100 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -100 -80 0 0 {name=l2 lab=INN}
C {lab_pin.sym} -100 -60 0 0 {name=l3 lab=CLK}
C {lab_pin.sym} 100 -100 0 0 {name=l4 lab=OUTP}
C {lab_pin.sym} 100 -80 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} -100 0 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} -100 20 0 0 {name=l7 lab=NWELL}
C {lab_pin.sym} -100 40 0 0 {name=l8 lab=VTAIL}
C {lab_pin.sym} -100 80 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} -100 100 0 0 {name=l10 lab=VSS}
C {well_bias.sym} 0 400 0 0 {name=x2}
C {lab_pin.sym} -100 400 0 0 {name=l11 lab=IREF}
C {lab_pin.sym} -100 420 0 0 {name=l12 lab=VREF}
C {lab_pin.sym} -100 440 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 100 400 0 0 {name=l14 lab=VCM}
C {lab_pin.sym} 100 420 0 0 {name=l15 lab=VBP}
C {lab_pin.sym} -100 460 0 0 {name=l16 lab=NWELL}
C {lab_pin.sym} 100 440 0 0 {name=l17 lab=WELL_DRIVE}
C {lab_pin.sym} 100 460 0 0 {name=l18 lab=REF_DRIVE}
C {lab_pin.sym} -100 480 0 0 {name=l19 lab=REF_GATE}
C {lab_pin.sym} 100 480 0 0 {name=l20 lab=CLAMP_DRIVE}
C {lab_pin.sym} -100 500 0 0 {name=l21 lab=CLAMP_GATE}
C {lab_pin.sym} -100 520 0 0 {name=l22 lab=VDDA}
C {lab_pin.sym} -100 540 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} -100 560 0 0 {name=l24 lab=TEST_SEL}
