* pair_case, written for a test of the wiring comparison
.subckt pair_case DA DB GA GB S VSS
C0 DA VSS
C1 DB VSS 1e-14
.ends pair_case
