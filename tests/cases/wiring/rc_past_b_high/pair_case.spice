* pair_case of just_past_b_high/ with rc extraction: DA 9.989 fF on two pieces, DB 10.100 fF on two
.subckt pair_case DA DB GA GB S VSS
X0 S__t0 GA__t0 DA__t0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
X1 DA GA__t0 S__t0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
X2 S__t0 GB DB__t0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
X3 DB__t1 GB S__t0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
Rw0 DA DA__t0 20.1958
Rw1 DB DB__t0 19.0829
Rw2 DB DB__t1 17.7113
Rw3 GA GA__t0 148.319
Rw4 S S__t0 19.7876
Cw0 DA VSS 1.889e-15
Cw1 DA__t0 VSS 8.000e-15
Cw2 DB__t0 VSS 6.000e-15
Cw3 DB__t1 VSS 4.000e-15
Cw4 GA__t0 S__t0 1.45e-14
Cw5 GB S 1.45e-14
Cw6 DA__t0 GA__t0 1e-16
Cw7 DB__t0 GB 1e-16
.ends pair_case
