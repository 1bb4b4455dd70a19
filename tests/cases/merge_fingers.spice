* Two tail fingers in each orientation, two unequal switches, an HBT and a wire
.subckt pair a b tail vss bias
X0 vss bias tail vss sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=1u
X1 tail bias vss vss sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u
X2 tail bias vss vss sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=1u
X3 a b tail vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u
X4 a b tail vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u
X5 a b tail vss npn13G2 Nx=1
C0 a vss 1.5e-15
.ends
