v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tvc at tt, 3.3 V and 27 C, with RST held at VDD and IBIAS loaded by four 10/8 um diodes as in the benches} -320 -140 0 0 0.3 0.3 {}
N 260 100 260 70 {lab=ibias}
N 260 70 300 70 {lab=ibias}
N 360 100 360 70 {lab=ibias}
N 360 70 400 70 {lab=ibias}
N 460 100 460 70 {lab=ibias}
N 460 70 500 70 {lab=ibias}
N 560 100 560 70 {lab=ibias}
N 560 70 600 70 {lab=ibias}
C {tvc.sym} 0 0 0 0 {name=xtvc}
C {devices/lab_pin.sym} -140 -40 0 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -140 0 0 0 {name=p2 lab=vdd}
C {devices/gnd.sym} -140 40 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 140 -40 0 1 {name=p3 lab=vsen}
C {devices/lab_pin.sym} 140 0 0 1 {name=p4 lab=vramp}
C {devices/lab_pin.sym} 140 40 0 1 {name=p5 lab=ibias}
C {devices/vsource.sym} -300 0 0 0 {name=Vsupply value=3.3}
C {devices/lab_pin.sym} -300 -30 0 0 {name=p6 lab=vdd}
C {devices/gnd.sym} -300 30 0 0 {name=l2 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 100 0 0 {name=load_0
W=10
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 1 {name=p7 lab=ibias}
C {devices/lab_pin.sym} 300 100 0 1 {name=p8 lab=GND}
C {devices/gnd.sym} 300 130 0 0 {name=l3 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 100 0 0 {name=load_1
W=10
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 400 70 0 1 {name=p9 lab=ibias}
C {devices/lab_pin.sym} 400 100 0 1 {name=p10 lab=GND}
C {devices/gnd.sym} 400 130 0 0 {name=l4 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 100 0 0 {name=load_2
W=10
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 500 70 0 1 {name=p11 lab=ibias}
C {devices/lab_pin.sym} 500 100 0 1 {name=p12 lab=GND}
C {devices/gnd.sym} 500 130 0 0 {name=l5 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 100 0 0 {name=load_3
W=10
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 600 70 0 1 {name=p13 lab=ibias}
C {devices/lab_pin.sym} 600 100 0 1 {name=p14 lab=GND}
C {devices/gnd.sym} 600 130 0 0 {name=l6 lab=GND}
C {devices/code_shown.sym} -320 160 0 0 {name=models only_toplevel=false
value="tcleval(.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.option reltol=1e-5
.temp 27
.nodeset v(xtvc.pg)=2.4 v(xtvc.ng)=0.65
.control
set num_threads=1
op
let vsen_mv = 1000 * v(vsen)
print vsen_mv
.endc
)"}
