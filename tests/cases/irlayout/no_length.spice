* chain.spice with the third unit's length left out
.subckt tvc VDD VSS VSEN VRAMP RST IBIAS
X1 VDD a VSS sky130_fd_pr__res_xhigh_po_0p35 l=20.31
X2 a vr VSS sky130_fd_pr__res_xhigh_po_0p35 l=20.31
X3 a vr VSS sky130_fd_pr__res_xhigh_po_0p35
+ w=0.35
X4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=20.31
X5 vr VSEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
.ends tvc
