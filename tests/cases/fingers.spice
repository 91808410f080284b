* two fingers, one other length and one dummy, as Magic writes them
.subckt pair a b vss
X0 a g s vss sg13_lv_nmos ad=0.2p pd=1.5u as=0.3p ps=2u w=1u l=0.5u pre_layout=0
X1 s g a vss sg13_lv_nmos ad=0.1p pd=1u as=0 ps=0 w=1u l=0.5u pre_layout=0
X2 b g s vss sg13_lv_nmos ad=0.2p pd=1.5u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.4p pd=3u as=11p ps=0.12m w=1u l=0.5u pre_layout=0
Cw0 a b 1.5e-16
.ends pair
