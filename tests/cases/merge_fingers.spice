* four fingers of two devices, written in both orientations, a dummy, one finger on another gate,
* and a resistor whose body Magic left floating
.subckt pair a b c vss
X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=2p ps=3u w=2.4u l=0.25u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=10p pd=20u as=20p ps=30u w=2.4u l=0.25u pre_layout=0
X2 vss vss vss vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=2.4u l=0.25u pre_layout=0
X3 a c b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=2.4u l=0.25u pre_layout=0
X4 a c net_body rsil l=49u w=0.5u
X5 a g b vss sg13_lv_nmos ad=1p pd=2u as=2p ps=3u w=2.4u l=0.25u pre_layout=0
X6 b g a vss sg13_lv_nmos ad=10p pd=20u as=20p ps=30u w=2.4u l=0.25u pre_layout=0
Cw0 a b 1.5e-15
Cw1 g vss 2.5e-15
Cw2 net_body vss 0.5e-15
Cw3 net_body a 0.25e-15
Rfloat0 net_body 0 1e15
.ends pair
