* pair_case, written for a test of the wiring comparison
.subckt pair_case DA DB GA GB S VSS
C0 DA VSS 1e-14
C2 GA S 1e-14
C3 GB S 1e-14
.ends pair_case
