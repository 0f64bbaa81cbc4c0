v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=xtvc_buffered"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path tvc_buffered.sym]]/../build/spice/tvc_buffered.spice])"
}
V {}
S {}
E {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
B 4 -120 -80 120 80 {fill=0}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VDD dir=inout pinnumber=1}
B 5 -142.5 -22.5 -137.5 -17.5 {name=VDDA dir=inout pinnumber=2}
B 5 -142.5 57.5 -137.5 62.5 {name=VSS dir=inout pinnumber=3}
B 5 137.5 -42.5 142.5 -37.5 {name=VBUF dir=out pinnumber=4}
B 5 137.5 -2.5 142.5 2.5 {name=VRAMP dir=out pinnumber=5}
B 5 -142.5 17.5 -137.5 22.5 {name=RST dir=in propag=4 pinnumber=6}
T {VDD} -115 -66 0 0 0.2 0.2 {}
T {VDDA} -115 -26 0 0 0.2 0.2 {}
T {RST} -115 14 0 0 0.2 0.2 {}
T {VSS} -115 54 0 0 0.2 0.2 {}
T {VBUF} 115 -46 0 1 0.2 0.2 {}
T {VRAMP} 115 -6 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=1}
T {@name} 120 -95 0 1 0.2 0.2 {}
