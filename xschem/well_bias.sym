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
L 4 80 -20 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -20 {}
L 4 -100 160 -80 160 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
L 4 -100 140 -80 140 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
L 4 100 40 80 40 {}
L 4 100 60 80 60 {}
L 4 100 80 80 80 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IREF dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VREF dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=EN dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=TEST_SEL dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VCM dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VBP dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=NWELL dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=WELL_DRIVE dir=out}
B 5 97.5 57.5 102.5 62.5 {name=REF_DRIVE dir=out}
B 5 -102.5 77.5 -97.5 82.5 {name=REF_GATE dir=in}
B 5 97.5 77.5 102.5 82.5 {name=CLAMP_DRIVE dir=out}
B 5 -102.5 97.5 -97.5 102.5 {name=CLAMP_GATE dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=VDDA dir=inout}
B 5 -102.5 137.5 -97.5 142.5 {name=VSS dir=inout}
T {IREF} -75 -7 0 0 0.15 0.15 {}
T {VREF} -75 13 0 0 0.15 0.15 {}
T {EN} -75 33 0 0 0.15 0.15 {}
T {VCM} 75 -7 0 1 0.15 0.15 {}
T {VBP} 75 13 0 1 0.15 0.15 {}
T {NWELL} -75 53 0 0 0.15 0.15 {}
T {WELL_DRIVE} 75 33 0 1 0.15 0.15 {}
T {REF_DRIVE} 75 53 0 1 0.15 0.15 {}
T {REF_GATE} -75 73 0 0 0.15 0.15 {}
T {CLAMP_DRIVE} 75 73 0 1 0.15 0.15 {}
T {CLAMP_GATE} -75 93 0 0 0.15 0.15 {}
T {VDDA} -75 113 0 0 0.15 0.15 {}
T {VSS} -75 133 0 0 0.15 0.15 {}
T {TEST_SEL} -75 153 0 0 0.15 0.15 {}
T {@symname} -40 -40 0 0 0.2 0.2 {}
T {@name} -40 185 0 0 0.2 0.2 {}
