* chain.spice with its units left out
.subckt tvc VDD VSS VSEN VRAMP RST IBIAS
X5 vr VSEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8
.ends tvc
