* matching constants for the offset's hand figure, in the form of the kit's models_global.spice
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.000e-03 ;  not read
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.000e-03 ;  5V Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.0e-02x ;  5V Pmos VT
