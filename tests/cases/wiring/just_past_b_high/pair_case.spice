* pair_case, written for a test of the wiring comparison
.subckt pair_case DA DB GA GB S VSS
C0 DA VSS 9.889e-15
C1 DB VSS 1.000e-14
C2 GA S 1.45e-14
C3 GB S 1.45e-14
C4 DA GA 1e-16
C5 DB GB 1e-16
.ends pair_case
