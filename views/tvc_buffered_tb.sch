v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tvc_buffered at tt, 3.3 V on VDD and VDDA and 27 C, with RST held at VDD and VBUF loaded by 2 pF as in the supply bench} -520 -180 0 0 0.3 0.3 {}
C {tvc_buffered.sym} 0 0 0 0 {name=xblock}
C {devices/lab_pin.sym} -140 -60 0 0 {name=p1 lab=vdd}
C {devices/lab_pin.sym} -140 -20 0 0 {name=p2 lab=vdda}
C {devices/lab_pin.sym} -140 20 0 0 {name=p3 lab=vdd}
C {devices/gnd.sym} -140 60 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} 140 -40 0 1 {name=p4 lab=vbuf}
C {devices/lab_pin.sym} 140 0 0 1 {name=p5 lab=vramp}
C {devices/lab_pin.sym} 140 40 0 1 {name=p6 lab=vsen}
C {devices/capa.sym} 260 0 0 0 {name=Cload
m=1
value=2p
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 260 -30 0 1 {name=p7 lab=vbuf}
C {devices/gnd.sym} 260 30 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -500 0 0 0 {name=Vsupply value=3.3}
C {devices/lab_pin.sym} -500 -30 0 0 {name=p8 lab=vdd}
C {devices/gnd.sym} -500 30 0 0 {name=l3 lab=GND}
C {devices/vsource.sym} -380 0 0 0 {name=Vdda value=3.3}
C {devices/lab_pin.sym} -380 -30 0 0 {name=p9 lab=vdda}
C {devices/gnd.sym} -380 30 0 0 {name=l4 lab=GND}
C {devices/code_shown.sym} -520 140 0 0 {name=models only_toplevel=false
value="tcleval(.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.option reltol=1e-5
.temp 27
.nodeset v(xblock.xconverter.pg)=2.4 v(xblock.xconverter.ng)=0.65
.control
set num_threads=1
op
let idd_ua = -1e6 * i(vsupply)
let idda_ua = -1e6 * i(vdda)
let vbuf_mv = 1000 * v(vbuf)
print idd_ua idda_ua vbuf_mv
.endc
)"}
