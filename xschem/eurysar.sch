v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1400 -600 0 0 {name=p1 lab=VINP}
C {ipin.sym} -1400 -560 0 0 {name=p2 lab=VINN}
C {ipin.sym} -1400 -520 0 0 {name=p3 lab=VREF}
C {iopin.sym} -1400 -480 0 0 {name=p4 lab=IREF}
C {ipin.sym} -1400 -440 0 0 {name=p5 lab=CLK}
C {ipin.sym} -1400 -400 0 0 {name=p6 lab=RST_N}
C {ipin.sym} -1400 -360 0 0 {name=p7 lab=EN}
C {ipin.sym} -1400 -320 0 0 {name=p8 lab=TEST_SEL}
C {opin.sym} -1400 -280 0 0 {name=p9 lab=TEST_OUT}
C {opin.sym} -1400 -240 0 0 {name=p10 lab=DOUT9}
C {opin.sym} -1400 -200 0 0 {name=p11 lab=DOUT8}
C {opin.sym} -1400 -160 0 0 {name=p12 lab=DOUT7}
C {opin.sym} -1400 -120 0 0 {name=p13 lab=DOUT6}
C {opin.sym} -1400 -80 0 0 {name=p14 lab=DOUT5}
C {opin.sym} -1400 -40 0 0 {name=p15 lab=DOUT4}
C {opin.sym} -1400 0 0 0 {name=p16 lab=DOUT3}
C {opin.sym} -1400 40 0 0 {name=p17 lab=DOUT2}
C {opin.sym} -1400 80 0 0 {name=p18 lab=DOUT1}
C {opin.sym} -1400 120 0 0 {name=p19 lab=DOUT0}
C {opin.sym} -1400 160 0 0 {name=p20 lab=DVALID}
C {iopin.sym} -1400 200 0 0 {name=p21 lab=VDDA}
C {iopin.sym} -1400 240 0 0 {name=p22 lab=VDDD}
C {iopin.sym} -1400 280 0 0 {name=p23 lab=VSS}
C {sampler.sym} -900 -500 0 0 {name=xsampler_p}
C {lab_pin.sym} -1020 -520 0 0 {name=l1 lab=VINP}
C {lab_pin.sym} -780 -520 0 1 {name=l2 lab=VTOPP}
C {lab_pin.sym} -1020 -500 0 0 {name=l3 lab=SAMPLE}
C {lab_pin.sym} -1020 -480 0 0 {name=l4 lab=VCM}
C {lab_pin.sym} -780 -500 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} -780 -480 0 1 {name=l6 lab=VSS}
C {sampler.sym} -900 300 0 0 {name=xsampler_n}
C {lab_pin.sym} -1020 280 0 0 {name=l7 lab=VINN}
C {lab_pin.sym} -780 280 0 1 {name=l8 lab=VTOPN}
C {lab_pin.sym} -1020 300 0 0 {name=l9 lab=SAMPLE}
C {lab_pin.sym} -1020 320 0 0 {name=l10 lab=VCM}
C {lab_pin.sym} -780 300 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} -780 320 0 1 {name=l12 lab=VSS}
C {dac.sym} -400 -600 0 0 {name=xdac_p}
C {lab_pin.sym} -280 -720 0 1 {name=l13 lab=VTOPP}
C {lab_pin.sym} -520 -720 0 0 {name=l14 lab=DP9}
C {lab_pin.sym} -520 -700 0 0 {name=l15 lab=DP8}
C {lab_pin.sym} -520 -680 0 0 {name=l16 lab=DP7}
C {lab_pin.sym} -520 -660 0 0 {name=l17 lab=DP6}
C {lab_pin.sym} -520 -640 0 0 {name=l18 lab=DP5}
C {lab_pin.sym} -520 -620 0 0 {name=l19 lab=DP4}
C {lab_pin.sym} -520 -600 0 0 {name=l20 lab=DP3}
C {lab_pin.sym} -520 -580 0 0 {name=l21 lab=DP2}
C {lab_pin.sym} -520 -560 0 0 {name=l22 lab=DP1}
C {lab_pin.sym} -520 -540 0 0 {name=l23 lab=DP0}
C {lab_pin.sym} -520 -520 0 0 {name=l24 lab=SAMPLE}
C {lab_pin.sym} -520 -500 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} -520 -480 0 0 {name=l26 lab=VREF}
C {lab_pin.sym} -280 -700 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} -280 -680 0 1 {name=l28 lab=VSS}
T {P side: the sub node resets to VSS and only rises} -480 -800 0 0 0.2 0.2 {}
C {dac.sym} -400 400 0 0 {name=xdac_n}
C {lab_pin.sym} -280 280 0 1 {name=l29 lab=VTOPN}
C {lab_pin.sym} -520 280 0 0 {name=l30 lab=DN9}
C {lab_pin.sym} -520 300 0 0 {name=l31 lab=DN8}
C {lab_pin.sym} -520 320 0 0 {name=l32 lab=DN7}
C {lab_pin.sym} -520 340 0 0 {name=l33 lab=DN6}
C {lab_pin.sym} -520 360 0 0 {name=l34 lab=DN5}
C {lab_pin.sym} -520 380 0 0 {name=l35 lab=DN4}
C {lab_pin.sym} -520 400 0 0 {name=l36 lab=DN3}
C {lab_pin.sym} -520 420 0 0 {name=l37 lab=DN2}
C {lab_pin.sym} -520 440 0 0 {name=l38 lab=DN1}
C {lab_pin.sym} -520 460 0 0 {name=l39 lab=DN0}
C {lab_pin.sym} -520 480 0 0 {name=l40 lab=SAMPLE}
C {lab_pin.sym} -520 500 0 0 {name=l41 lab=VREF}
C {lab_pin.sym} -520 520 0 0 {name=l42 lab=VREF}
C {lab_pin.sym} -280 300 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} -280 320 0 1 {name=l44 lab=VSS}
T {N side: the sub node resets to VREF and only falls} -480 200 0 0 0.2 0.2 {}
C {comparator_core.sym} 200 -100 0 0 {name=xcore}
C {lab_pin.sym} 100 -100 0 0 {name=l45 lab=VTOPP}
C {lab_pin.sym} 100 -80 0 0 {name=l46 lab=VTOPN}
C {lab_pin.sym} 100 -60 0 0 {name=l47 lab=COMP_CLK}
C {lab_pin.sym} 300 -100 0 1 {name=l48 lab=COMP}
C {lab_pin.sym} 300 -80 0 1 {name=l49 lab=COMP_N}
C {lab_pin.sym} 300 -60 0 1 {name=l50 lab=VCM}
C {lab_pin.sym} 100 -40 0 0 {name=l51 lab=VREF}
C {lab_pin.sym} 100 -20 0 0 {name=l52 lab=IREF}
C {lab_pin.sym} 100 0 0 0 {name=l53 lab=EN}
C {lab_pin.sym} 100 20 0 0 {name=l54 lab=NWELL}
C {lab_pin.sym} 300 -40 0 1 {name=l55 lab=NWELL}
C {lab_pin.sym} 300 -20 0 1 {name=l56 lab=REF_GATE}
C {lab_pin.sym} 100 40 0 0 {name=l57 lab=REF_GATE}
C {lab_pin.sym} 300 0 0 1 {name=l58 lab=CLAMP_GATE}
C {lab_pin.sym} 100 60 0 0 {name=l59 lab=CLAMP_GATE}
C {lab_pin.sym} 100 80 0 0 {name=l60 lab=VDDA}
C {lab_pin.sym} 100 100 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 100 120 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 100 140 0 0 {name=l62a lab=TEST_SEL}
T {loop port pairs joined here, opened by the well_loop testbench} 120 -300 0 0 0.2 0.2 {}
C {test_mux.sym} 200 500 0 0 {name=xtest_mux}
C {lab_pin.sym} 100 440 0 0 {name=l63 lab=NWELL}
C {lab_pin.sym} 300 440 0 1 {name=l64 lab=TEST_OUT}
C {lab_pin.sym} 100 480 0 0 {name=l65 lab=TEST_SEL}
C {lab_pin.sym} 100 500 0 0 {name=l66 lab=EN}
C {lab_pin.sym} 100 540 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 100 560 0 0 {name=l68 lab=VSS}
C {sar_logic.sym} 800 -100 0 0 {name=xlogic}
C {lab_pin.sym} 680 -410 0 0 {name=l69 lab=CLK}
C {lab_pin.sym} 680 -390 0 0 {name=l70 lab=RST_N}
C {lab_pin.sym} 680 -370 0 0 {name=l71 lab=EN}
C {lab_pin.sym} 680 -350 0 0 {name=l72 lab=COMP}
C {lab_pin.sym} 920 -420 0 1 {name=l73 lab=SAMPLE}
C {lab_pin.sym} 920 -400 0 1 {name=l74 lab=COMP_CLK}
C {lab_pin.sym} 920 -380 0 1 {name=l75 lab=DP9}
C {lab_pin.sym} 920 -360 0 1 {name=l76 lab=DP8}
C {lab_pin.sym} 920 -340 0 1 {name=l77 lab=DP7}
C {lab_pin.sym} 920 -320 0 1 {name=l78 lab=DP6}
C {lab_pin.sym} 920 -300 0 1 {name=l79 lab=DP5}
C {lab_pin.sym} 920 -280 0 1 {name=l80 lab=DP4}
C {lab_pin.sym} 920 -260 0 1 {name=l81 lab=DP3}
C {lab_pin.sym} 920 -240 0 1 {name=l82 lab=DP2}
C {lab_pin.sym} 920 -220 0 1 {name=l83 lab=DP1}
C {lab_pin.sym} 920 -200 0 1 {name=l84 lab=DP0}
C {lab_pin.sym} 920 -180 0 1 {name=l85 lab=DN9}
C {lab_pin.sym} 920 -160 0 1 {name=l86 lab=DN8}
C {lab_pin.sym} 920 -140 0 1 {name=l87 lab=DN7}
C {lab_pin.sym} 920 -120 0 1 {name=l88 lab=DN6}
C {lab_pin.sym} 920 -100 0 1 {name=l89 lab=DN5}
C {lab_pin.sym} 920 -80 0 1 {name=l90 lab=DN4}
C {lab_pin.sym} 920 -60 0 1 {name=l91 lab=DN3}
C {lab_pin.sym} 920 -40 0 1 {name=l92 lab=DN2}
C {lab_pin.sym} 920 -20 0 1 {name=l93 lab=DN1}
C {lab_pin.sym} 920 0 0 1 {name=l94 lab=DN0}
C {lab_pin.sym} 920 20 0 1 {name=l95 lab=DOUT9}
C {lab_pin.sym} 920 40 0 1 {name=l96 lab=DOUT8}
C {lab_pin.sym} 920 60 0 1 {name=l97 lab=DOUT7}
C {lab_pin.sym} 920 80 0 1 {name=l98 lab=DOUT6}
C {lab_pin.sym} 920 100 0 1 {name=l99 lab=DOUT5}
C {lab_pin.sym} 920 120 0 1 {name=l100 lab=DOUT4}
C {lab_pin.sym} 920 140 0 1 {name=l101 lab=DOUT3}
C {lab_pin.sym} 920 160 0 1 {name=l102 lab=DOUT2}
C {lab_pin.sym} 920 180 0 1 {name=l103 lab=DOUT1}
C {lab_pin.sym} 920 200 0 1 {name=l104 lab=DOUT0}
C {lab_pin.sym} 920 220 0 1 {name=l105 lab=DVALID}
C {lab_pin.sym} 780 270 0 0 {name=l106 lab=VDDD}
C {lab_pin.sym} 820 270 0 1 {name=l107 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -900 800 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -900 770 0 1 {name=l108 lab=VTOPP}
C {lab_pin.sym} -900 830 0 1 {name=l109 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -750 800 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} -750 770 0 1 {name=l110 lab=VTOPN}
C {lab_pin.sym} -750 830 0 1 {name=l111 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -600 800 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -600 770 0 1 {name=l112 lab=NWELL}
C {lab_pin.sym} -600 830 0 1 {name=l113 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -450 800 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -450 770 0 1 {name=l114 lab=SAMPLE}
C {lab_pin.sym} -450 830 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -300 800 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -300 770 0 1 {name=l116 lab=COMP_CLK}
C {lab_pin.sym} -300 830 0 1 {name=l117 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -150 800 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} -150 770 0 1 {name=l118 lab=COMP}
C {lab_pin.sym} -150 830 0 1 {name=l119 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=C7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l120 lab=VCM}
C {lab_pin.sym} 0 830 0 1 {name=l121 lab=VSS}
T {estimated wire loads} -900 700 0 0 0.3 0.3 {}
