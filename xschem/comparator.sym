v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=INP dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INN dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=CLK dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=OUTP dir=out}
B 5 97.5 -82.5 102.5 -77.5 {name=OUTN dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=NWELL dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VTAIL dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=VDDA dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=VSS dir=inout}
T {INP} -75 -107 0 0 0.15 0.15 {}
T {INN} -75 -87 0 0 0.15 0.15 {}
T {CLK} -75 -67 0 0 0.15 0.15 {}
T {OUTP} 75 -107 0 1 0.15 0.15 {}
T {OUTN} 75 -87 0 1 0.15 0.15 {}
T {VBP} -75 -7 0 0 0.15 0.15 {}
T {NWELL} -75 13 0 0 0.15 0.15 {}
T {VTAIL} -75 33 0 0 0.15 0.15 {}
T {VDDA} -75 73 0 0 0.15 0.15 {}
T {VSS} -75 93 0 0 0.15 0.15 {}
T {@symname} -40 -140 0 0 0.2 0.2 {}
T {@name} -40 125 0 0 0.2 0.2 {}
