* A parameter with no value
.subckt pair a b tail vss
X0 a b tail vss sg13_hv_nmos w5u l=1u
.ends
