.subckt opamp VDD VSS INP INN OUT IBIAS
*.PININFO VDD:B VSS:B INP:I INN:I OUT:O
Xm6_0 OUT X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
.ends opamp
