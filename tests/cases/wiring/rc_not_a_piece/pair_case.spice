* rc_alike/ with DAX__1, whose DAX is no net, and DAX__t0, a piece of the net DAX; neither is a piece of DA
.subckt pair_case DA DB GA GB S VSS
X0 S__t0 GA__t0 DA__t0 VSS__t0 sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X1 DA__t1 GA S__t1 VSS__t0 sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X2 S__t1 GB__t0 DB__t0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
X3 DB__t1 GB__t0 S__t0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=2
Rw0 DA DA__n0 1.75808
Rw1 DA__n0 DA__t0 20.1958
Rw2 DA__n0 DA__t1 17.7113
Rw3 DB DB__t0 19.0829
Rw4 DB DB__t1 18.2548
Rw5 GA GA__t0 148.319
Rw6 GB GB__n1 0.859244
Rw7 GB__n1 GB__t0 147.489
Rw8 S S__t0 19.7876
Rw9 S S__t1 18.7982
Rw10 VSS VSS__t0 9.95936
Cw0 DA__n0 VSS 4.0e-15
Cw1 DA__t0 VSS 4.0e-15
Cw2 DA__t1 VSS 3.9e-15
Cw3 DA__t0 GA__t0 1e-16
Cw4 DB VSS 2.0e-15
Cw5 DB__t0 VSS 5.0e-15
Cw6 DB__t1 VSS 4.9e-15
Cw7 DB__t1 GB__t0 1e-16
Cw8 GA__t0 S__t0 7.25e-15
Cw9 GA S__t1 7.25e-15
Cw10 GB__n1 S 1.45e-14
Rw11 DAX DAX__t0 12.5
Cw11 DAX__1 VSS 1e-15
Cw12 DAX__t0 VSS 2e-15
.ends pair_case
