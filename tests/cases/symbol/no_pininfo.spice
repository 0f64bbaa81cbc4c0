.subckt tvc VDD VSS VSEN VRAMP RST IBIAS
Xr VDD VR VSS tvc_r
.ends tvc
