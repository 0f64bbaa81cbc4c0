v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {opamp at tt, 3.3 V and 27 C in unity gain at 0.5 V, OUT loaded by 2 pF and IBIAS from the converter as in the supply bench} -820 -260 0 0 0.3 0.3 {}
N 140 0 180 0 {lab=out}
N 180 0 220 0 {lab=out}
N 180 0 180 -130 {lab=out}
N 180 -130 -180 -130 {lab=out}
N -180 -130 -180 0 {lab=out}
N -180 0 -140 0 {lab=out}
C {opamp.sym} 0 0 0 0 {name=xopamp}
C {devices/lab_pin.sym} 0 -80 0 1 {name=p1 lab=vdd}
C {devices/gnd.sym} 0 80 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} -140 -40 0 0 {name=p2 lab=inp}
C {devices/lab_pin.sym} -140 60 0 0 {name=p3 lab=ibias}
C {devices/lab_pin.sym} 140 0 0 1 {name=p4 lab=out}
C {devices/capa.sym} 220 30 0 0 {name=Cload
m=1
value=2p
footprint=1206
device="ceramic capacitor"}
C {devices/gnd.sym} 220 60 0 0 {name=l2 lab=GND}
C {tvc.sym} -500 0 0 0 {name=xtvc}
C {devices/lab_pin.sym} -640 -40 0 0 {name=p5 lab=vdd}
C {devices/lab_pin.sym} -640 0 0 0 {name=p6 lab=vdd}
C {devices/gnd.sym} -640 40 0 0 {name=l3 lab=GND}
C {devices/lab_pin.sym} -360 -40 0 1 {name=p7 lab=vsen}
C {devices/lab_pin.sym} -360 0 0 1 {name=p8 lab=vramp}
C {devices/lab_pin.sym} -360 40 0 1 {name=p9 lab=ibias}
C {devices/vsource.sym} -800 0 0 0 {name=Vsupply value=3.3}
C {devices/lab_pin.sym} -800 -30 0 0 {name=p10 lab=vdd}
C {devices/gnd.sym} -800 30 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -300 180 0 0 {name=Vin value=0.5}
C {devices/lab_pin.sym} -300 150 0 0 {name=p11 lab=inp}
C {devices/gnd.sym} -300 210 0 0 {name=l5 lab=GND}
C {devices/code_shown.sym} -820 260 0 0 {name=models only_toplevel=false
value="tcleval(.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.option reltol=1e-5
.temp 27
.nodeset v(xtvc.pg)=2.4 v(xtvc.ng)=0.65
.control
set num_threads=1
op
let follower_error_mv = 1000 * (v(out) - v(inp))
print follower_error_mv
.endc
)"}
