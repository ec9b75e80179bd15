* three fingers of one device, one of them drawn the other way round, and a dummy
.subckt pair a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X3 b g vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=74.5p ps=0.48m w=2u l=0.13u pre_layout=0
X5 vdd vdd vdd rppd l=2.9u w=2.4u
X6 vdd a vss rppd l=2.9u w=2.4u
Cw0 a b 1.5e-15
.ends pair
