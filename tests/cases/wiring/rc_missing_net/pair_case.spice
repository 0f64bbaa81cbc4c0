* pair_case with rc extraction whose only capacitance near DA lies on DAX__1, which is no piece of DA
.subckt pair_case DA DB GA GB S VSS
X0 S GA DA__t0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
X1 S GB DB__t0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2
Rw0 DA DA__t0 20.1958
Rw1 DB DB__t0 19.0829
Cw0 DAX__1 VSS 1.19e-14
Cw1 DB__t0 VSS 1.19e-14
Cw2 GA S 1.45e-14
Cw3 GB S 1.45e-14
.ends pair_case
