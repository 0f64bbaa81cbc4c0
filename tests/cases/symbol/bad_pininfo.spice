.subckt tvc VDD VSS VSEN VRAMP RST IBIAS
*.PININFO VDD:B VSS:B VSEN:O VRAMP:O RST:X IBIAS:O
Xr VDD VR VSS tvc_r
.ends tvc
