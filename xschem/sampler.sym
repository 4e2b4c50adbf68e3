v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}

L 4 -100 -40 100 -40 {}
L 4 -100 50 100 50 {}
L 4 -100 -40 -100 50 {}
L 4 100 -40 100 50 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VIN dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=VOUT dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=SAMPLE dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=VCM dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=VDDA dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=VSS dir=inout}
L 4 -120 -20 -100 -20 {}
T {VIN} -95 -26 0 0 0.2 0.2 {}
L 4 120 -20 100 -20 {}
T {VOUT} 95 -26 0 1 0.2 0.2 {}
L 4 -120 0 -100 0 {}
T {SAMPLE} -95 -6 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {VCM} -95 14 0 0 0.2 0.2 {}
L 4 120 0 100 0 {}
T {VDDA} 95 -6 0 1 0.2 0.2 {}
L 4 120 20 100 20 {}
T {VSS} 95 14 0 1 0.2 0.2 {}
T {@symname} -100 -70 0 0 0.3 0.3 {}
T {@name} -100 55 0 0 0.3 0.3 {}
