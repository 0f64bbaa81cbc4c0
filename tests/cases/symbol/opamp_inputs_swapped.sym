v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xopamp"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path opamp.sym]]/../build/spice/opamp.spice])"
}
V {}
S {}
E {}
L 4 -100 -80 -100 80 {}
L 4 -100 -80 100 0 {}
L 4 -100 80 100 0 {}
L 4 0 -80 0 -40 {}
L 4 0 40 0 80 {}
L 4 -140 -40 -100 -40 {}
L 4 -140 0 -100 0 {}
L 4 -140 60 -100 60 {}
L 4 100 0 140 0 {}
L 4 -90 -40 -80 -40 {}
L 4 -85 -45 -85 -35 {}
L 4 -90 0 -80 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout pinnumber=1}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout pinnumber=2}
B 5 -142.5 -2.5 -137.5 2.5 {name=INN dir=in pinnumber=3}
B 5 -142.5 -42.5 -137.5 -37.5 {name=INP dir=in pinnumber=4}
B 5 137.5 -2.5 142.5 2.5 {name=OUT dir=out pinnumber=5}
B 5 -142.5 57.5 -137.5 62.5 {name=IBIAS dir=in pinnumber=6}
T {VDD} 5 -76 0 0 0.2 0.2 {}
T {VSS} 5 64 0 0 0.2 0.2 {}
T {INP} -135 -56 0 0 0.2 0.2 {}
T {INN} -135 -16 0 0 0.2 0.2 {}
T {IBIAS} -135 44 0 0 0.2 0.2 {}
T {OUT} 135 -16 0 1 0.2 0.2 {}
T {@symname} -70 -10 0 0 0.3 0.3 {}
T {@name} 10 -95 0 0 0.2 0.2 {}
