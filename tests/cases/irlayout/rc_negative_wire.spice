* rc_chain.spice with a wire of negative resistance
.subckt tvc VDD VSS VSEN VRAMP RST IBIAS
X1 VDD__t0 a__t0 VSS__t0 sky130_fd_pr__res_xhigh_po_0p35 l=20.31
X2 a__t1 vr__t0 VSS__t1 sky130_fd_pr__res_xhigh_po_0p35 l=20.31
X3 a__t2 vr__t1 VSS__t2 sky130_fd_pr__res_xhigh_po_0p35
+ l=20.31
X4 VSS__t3 VSS__t4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=20.31
X5 vr__t2 VSEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
Rw0 VDD VDD__t0 10
Rw1 VDD VDD__t9 1e+12
Rw2 a__t0 a 5
Rw3 a a__t1 20
Rw4 a a__t2 20
Rw5 vr__t0 vr -30
Rw6 vr__t1 vr 30
Rw7 vr vr__t2 1000
Rw8 VSS VSS__t0 2
Rw9 VSS VSS__t1 2
Rw10 VSS VSS__t2 2
Rw11 VSS__t3 VSS__t4 4
Cw0 vr__t0 VSS 1e-15
Cw1 a__t1 VSS 2e-16
.ends tvc
