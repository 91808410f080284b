* fingers of unequal width on shared terminals, in both orders, as Magic writes them
.subckt banks a b vss vdda
X0 vdda a vdda vss sg13_lv_nmos ad=0.255p pd=2.18u as=10.1p ps=93u w=0.75u l=0.13u pre_layout=0
X1 vdda a vdda vss sg13_lv_nmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=0.13u pre_layout=0
X2 vss b vss vss sg13_lv_nmos ad=0.17p pd=1.68u as=11.2p ps=128u w=0.5u l=0.13u pre_layout=0
X3 vss b vss vss sg13_lv_nmos ad=0.255p pd=2.18u as=0 ps=0 w=0.75u l=0.13u pre_layout=0
X4 vdda a vdda vss sg13_lv_nmos ad=0.19p pd=1.76u as=0 ps=0 w=1u l=0.13u ng=2 pre_layout=0
.ends banks
