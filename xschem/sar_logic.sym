v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist sar_logic"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -350 100 -350 {}
L 4 100 -350 100 350 {}
L 4 100 350 -100 350 {}
L 4 -100 350 -100 -350 {}
L 4 -120 -310 -100 -310 {}
L 4 -120 -290 -100 -290 {}
L 4 -120 -270 -100 -270 {}
L 4 -120 -250 -100 -250 {}
L 4 100 -320 120 -320 {}
L 4 100 -300 120 -300 {}
L 4 100 -280 120 -280 {}
L 4 100 -260 120 -260 {}
L 4 100 -240 120 -240 {}
L 4 100 -220 120 -220 {}
L 4 100 -200 120 -200 {}
L 4 100 -180 120 -180 {}
L 4 100 -160 120 -160 {}
L 4 100 -140 120 -140 {}
L 4 100 -120 120 -120 {}
L 4 100 -100 120 -100 {}
L 4 100 -80 120 -80 {}
L 4 100 -60 120 -60 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
L 4 100 60 120 60 {}
L 4 100 80 120 80 {}
L 4 100 100 120 100 {}
L 4 100 120 120 120 {}
L 4 100 140 120 140 {}
L 4 100 160 120 160 {}
L 4 100 180 120 180 {}
L 4 100 200 120 200 {}
L 4 100 220 120 220 {}
L 4 100 240 120 240 {}
L 4 100 260 120 260 {}
L 4 100 280 120 280 {}
L 4 100 300 120 300 {}
L 4 100 320 120 320 {}
L 4 -20 350 -20 370 {}
L 4 20 350 20 370 {}
B 5 -122.5 -312.5 -117.5 -307.5 {name=CLK dir=in}
B 5 -122.5 -292.5 -117.5 -287.5 {name=RST_N dir=in}
B 5 -122.5 -272.5 -117.5 -267.5 {name=EN dir=in}
B 5 -122.5 -252.5 -117.5 -247.5 {name=COMP dir=in}
B 5 117.5 -322.5 122.5 -317.5 {name=SAMPLE dir=out}
B 5 117.5 -302.5 122.5 -297.5 {name=COMP_CLK dir=out}
B 5 117.5 -282.5 122.5 -277.5 {name=DP9 dir=out}
B 5 117.5 -262.5 122.5 -257.5 {name=DP8 dir=out}
B 5 117.5 -242.5 122.5 -237.5 {name=DP7 dir=out}
B 5 117.5 -222.5 122.5 -217.5 {name=DP6 dir=out}
B 5 117.5 -202.5 122.5 -197.5 {name=DP5 dir=out}
B 5 117.5 -182.5 122.5 -177.5 {name=DP4 dir=out}
B 5 117.5 -162.5 122.5 -157.5 {name=DP3 dir=out}
B 5 117.5 -142.5 122.5 -137.5 {name=DP2 dir=out}
B 5 117.5 -122.5 122.5 -117.5 {name=DP1 dir=out}
B 5 117.5 -102.5 122.5 -97.5 {name=DP0 dir=out}
B 5 117.5 -82.5 122.5 -77.5 {name=DN9 dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=DN8 dir=out}
B 5 117.5 -42.5 122.5 -37.5 {name=DN7 dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=DN6 dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=DN5 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=DN4 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=DN3 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=DN2 dir=out}
B 5 117.5 77.5 122.5 82.5 {name=DN1 dir=out}
B 5 117.5 97.5 122.5 102.5 {name=DN0 dir=out}
B 5 117.5 117.5 122.5 122.5 {name=DOUT9 dir=out}
B 5 117.5 137.5 122.5 142.5 {name=DOUT8 dir=out}
B 5 117.5 157.5 122.5 162.5 {name=DOUT7 dir=out}
B 5 117.5 177.5 122.5 182.5 {name=DOUT6 dir=out}
B 5 117.5 197.5 122.5 202.5 {name=DOUT5 dir=out}
B 5 117.5 217.5 122.5 222.5 {name=DOUT4 dir=out}
B 5 117.5 237.5 122.5 242.5 {name=DOUT3 dir=out}
B 5 117.5 257.5 122.5 262.5 {name=DOUT2 dir=out}
B 5 117.5 277.5 122.5 282.5 {name=DOUT1 dir=out}
B 5 117.5 297.5 122.5 302.5 {name=DOUT0 dir=out}
B 5 117.5 317.5 122.5 322.5 {name=DVALID dir=out}
B 5 -22.5 367.5 -17.5 372.5 {name=VDDD dir=inout}
B 5 17.5 367.5 22.5 372.5 {name=VSS dir=inout}
T {CLK} -95 -317 0 0 0.15 0.15 {}
T {RST_N} -95 -297 0 0 0.15 0.15 {}
T {EN} -95 -277 0 0 0.15 0.15 {}
T {COMP} -95 -257 0 0 0.15 0.15 {}
T {SAMPLE} 95 -327 0 1 0.15 0.15 {}
T {COMP_CLK} 95 -307 0 1 0.15 0.15 {}
T {DP9} 95 -287 0 1 0.15 0.15 {}
T {DP8} 95 -267 0 1 0.15 0.15 {}
T {DP7} 95 -247 0 1 0.15 0.15 {}
T {DP6} 95 -227 0 1 0.15 0.15 {}
T {DP5} 95 -207 0 1 0.15 0.15 {}
T {DP4} 95 -187 0 1 0.15 0.15 {}
T {DP3} 95 -167 0 1 0.15 0.15 {}
T {DP2} 95 -147 0 1 0.15 0.15 {}
T {DP1} 95 -127 0 1 0.15 0.15 {}
T {DP0} 95 -107 0 1 0.15 0.15 {}
T {DN9} 95 -87 0 1 0.15 0.15 {}
T {DN8} 95 -67 0 1 0.15 0.15 {}
T {DN7} 95 -47 0 1 0.15 0.15 {}
T {DN6} 95 -27 0 1 0.15 0.15 {}
T {DN5} 95 -7 0 1 0.15 0.15 {}
T {DN4} 95 13 0 1 0.15 0.15 {}
T {DN3} 95 33 0 1 0.15 0.15 {}
T {DN2} 95 53 0 1 0.15 0.15 {}
T {DN1} 95 73 0 1 0.15 0.15 {}
T {DN0} 95 93 0 1 0.15 0.15 {}
T {DOUT9} 95 113 0 1 0.15 0.15 {}
T {DOUT8} 95 133 0 1 0.15 0.15 {}
T {DOUT7} 95 153 0 1 0.15 0.15 {}
T {DOUT6} 95 173 0 1 0.15 0.15 {}
T {DOUT5} 95 193 0 1 0.15 0.15 {}
T {DOUT4} 95 213 0 1 0.15 0.15 {}
T {DOUT3} 95 233 0 1 0.15 0.15 {}
T {DOUT2} 95 253 0 1 0.15 0.15 {}
T {DOUT1} 95 273 0 1 0.15 0.15 {}
T {DOUT0} 95 293 0 1 0.15 0.15 {}
T {DVALID} 95 313 0 1 0.15 0.15 {}
T {VDDD} -30 330 0 0 0.15 0.15 {}
T {VSS} 10 330 0 0 0.15 0.15 {}
T {sar_ctrl in d_cosim} -60 -375 0 0 0.2 0.2 {}
T {@name} -60 380 0 0 0.2 0.2 {}
