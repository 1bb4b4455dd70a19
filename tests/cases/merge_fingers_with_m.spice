* A device that already carries m
.subckt pair a b tail vss
X0 a b tail vss sg13_hv_nmos w=5u l=1u m=2
.ends
