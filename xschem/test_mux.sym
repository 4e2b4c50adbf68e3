v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -60 100 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=NWELL dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=TEST_OUT dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TEST_SEL dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VDDA dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=VSS dir=inout}
T {NWELL} -75 -67 0 0 0.15 0.15 {}
T {TEST_OUT} 75 -67 0 1 0.15 0.15 {}
T {TEST_SEL} -75 -27 0 0 0.15 0.15 {}
T {EN} -75 -7 0 0 0.15 0.15 {}
T {VDDA} -75 33 0 0 0.15 0.15 {}
T {VSS} -75 53 0 0 0.15 0.15 {}
T {@symname} -40 -100 0 0 0.2 0.2 {}
T {@name} -40 85 0 0 0.2 0.2 {}
