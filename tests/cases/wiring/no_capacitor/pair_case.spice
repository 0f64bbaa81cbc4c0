* pair_case, written for a test of the wiring comparison
.subckt pair_case DA DB GA GB S VSS
M0 DA GA S VSS nfet w=1 l=1
.ends pair_case
