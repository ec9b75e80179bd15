* vco netlist with its pair miswired: no device has its gate on the other tank port
.subckt vco outp outn vctrl band[3] band[2] band[1] band[0] tail[4] tail[3] tail[2] tail[1] tail[0] en ibias vdd vss
XM1 outp outp src vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
XM2 outn outn src vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1
.ends
