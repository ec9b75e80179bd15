* nested subcircuits with a known MOSFET count: three of inner (2 each) and one more, 7
.subckt inner a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xm2 b a vss vss sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xr1 a b vss rppd w=1u l=2u b=0
.ends inner
.subckt patiq_core a b vss
x1 a b vss inner
x2 a b vss inner
x3 b a vss inner
xm9 a a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xc1 a vss cap_cmim w=5u l=5u
xw1 a vss cparasitic C=1f
.ends patiq_core
.subckt patiq_wide a b vss
x1 a b
+ vss inner
xm9 a a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends patiq_wide
