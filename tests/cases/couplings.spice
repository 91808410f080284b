* couplings of three nets, one of them kept, as Magic writes them
.subckt couplings top a b vss
X0 a b top vss sg13_lv_nmos ad=0.2p pd=1.5u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
Cw0 a b 5e-17
Cw1 top a 2e-17
Cw2 a b 4e-16
C0 a vss 1e-15
C1 b vss 2e-15
.ends couplings
