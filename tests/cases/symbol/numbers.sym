v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xtvc"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path tvc.sym]]/../build/spice/tvc.spice])"
}
V {}
S {}
E {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 120 40 140 40 {}
B 4 -120 -60 120 60 {fill=0}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VDD dir=inout pinnumber=1}
B 5 -142.5 37.5 -137.5 42.5 {name=VSS dir=inout pinnumber=2}
B 5 137.5 -42.5 142.5 -37.5 {name=VSEN dir=out pinnumber=4}
B 5 137.5 -2.5 142.5 2.5 {name=VRAMP dir=out pinnumber=3}
B 5 -142.5 -2.5 -137.5 2.5 {name=RST dir=in propag=3 pinnumber=5}
B 5 137.5 37.5 142.5 42.5 {name=IBIAS dir=out pinnumber=6}
T {VDD} -115 -46 0 0 0.2 0.2 {}
T {RST} -115 -6 0 0 0.2 0.2 {}
T {VSS} -115 34 0 0 0.2 0.2 {}
T {VSEN} 115 -46 0 1 0.2 0.2 {}
T {VRAMP} 115 -6 0 1 0.2 0.2 {}
T {IBIAS} 115 34 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=1}
T {@name} 120 -75 0 1 0.2 0.2 {}
