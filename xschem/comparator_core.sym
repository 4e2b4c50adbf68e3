v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 260 {}
L 4 80 260 -80 260 {}
L 4 -80 260 -80 -20 {}
L 4 -100 240 -80 240 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 -100 160 -80 160 {}
L 4 -100 180 -80 180 {}
L 4 -100 200 -80 200 {}
L 4 -100 220 -80 220 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
L 4 100 40 80 40 {}
L 4 100 60 80 60 {}
L 4 100 80 80 80 {}
L 4 100 100 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=CLK dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUTP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=out}
B 5 97.5 37.5 102.5 42.5 {name=VCM dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=VREF dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=IREF dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=EN dir=in}
B 5 -102.5 237.5 -97.5 242.5 {name=TEST_SEL dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=NWELL dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=WELL_DRIVE dir=out}
B 5 97.5 77.5 102.5 82.5 {name=REF_DRIVE dir=out}
B 5 -102.5 137.5 -97.5 142.5 {name=REF_GATE dir=in}
B 5 97.5 97.5 102.5 102.5 {name=CLAMP_DRIVE dir=out}
B 5 -102.5 157.5 -97.5 162.5 {name=CLAMP_GATE dir=in}
B 5 -102.5 177.5 -97.5 182.5 {name=VTAIL dir=inout}
B 5 -102.5 197.5 -97.5 202.5 {name=VDDA dir=inout}
B 5 -102.5 217.5 -97.5 222.5 {name=VSS dir=inout}
T {INP} -75 -7 0 0 0.15 0.15 {}
T {INN} -75 13 0 0 0.15 0.15 {}
T {CLK} -75 33 0 0 0.15 0.15 {}
T {OUTP} 75 -7 0 1 0.15 0.15 {}
T {OUTN} 75 13 0 1 0.15 0.15 {}
T {VCM} 75 33 0 1 0.15 0.15 {}
T {VREF} -75 53 0 0 0.15 0.15 {}
T {IREF} -75 73 0 0 0.15 0.15 {}
T {EN} -75 93 0 0 0.15 0.15 {}
T {NWELL} -75 113 0 0 0.15 0.15 {}
T {WELL_DRIVE} 75 53 0 1 0.15 0.15 {}
T {REF_DRIVE} 75 73 0 1 0.15 0.15 {}
T {REF_GATE} -75 133 0 0 0.15 0.15 {}
T {CLAMP_DRIVE} 75 93 0 1 0.15 0.15 {}
T {CLAMP_GATE} -75 153 0 0 0.15 0.15 {}
T {VTAIL} -75 173 0 0 0.15 0.15 {}
T {VDDA} -75 193 0 0 0.15 0.15 {}
T {VSS} -75 213 0 0 0.15 0.15 {}
T {TEST_SEL} -75 233 0 0 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 265 0 0 0.2 0.2 {}
