v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -100 -140 100 -140 {}
L 4 -100 150 100 150 {}
L 4 -100 -140 -100 150 {}
L 4 100 -140 100 150 {}
B 5 117.5 -122.5 122.5 -117.5 {name=TOP dir=inout}
B 5 -122.5 -122.5 -117.5 -117.5 {name=D9 dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=D8 dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=D7 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=D6 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=D5 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=D4 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=D3 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=D2 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=D1 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=D0 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=RST dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=SUBREF dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=VREF dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=VDDA dir=inout}
B 5 117.5 -82.5 122.5 -77.5 {name=VSS dir=inout}
L 4 120 -120 100 -120 {}
T {TOP} 95 -126 0 1 0.2 0.2 {}
L 4 -120 -120 -100 -120 {}
T {D9} -95 -126 0 0 0.2 0.2 {}
L 4 -120 -100 -100 -100 {}
T {D8} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
T {D7} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
T {D6} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
T {D5} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {D4} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {D3} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {D2} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
T {D1} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {D0} -95 54 0 0 0.2 0.2 {}
L 4 -120 80 -100 80 {}
T {RST} -95 74 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
T {SUBREF} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
T {VREF} -95 114 0 0 0.2 0.2 {}
L 4 120 -100 100 -100 {}
T {VDDA} 95 -106 0 1 0.2 0.2 {}
L 4 120 -80 100 -80 {}
T {VSS} 95 -86 0 1 0.2 0.2 {}
T {@symname} -100 -170 0 0 0.3 0.3 {}
T {@name} -100 155 0 0 0.3 0.3 {}
