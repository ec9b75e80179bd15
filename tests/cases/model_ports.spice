* cells with the ports that the model bench wires by name
.subckt vco outp outn vctrl band[3] band[2] band[1] band[0] tail[4] tail[3] tail[2] tail[1] tail[0] en settle
+ ibias vdd vss
r1 outp outn 1k
.ends
.subckt pfd ref fb en up upb dn dnb vdd vss
r1 ref fb 1k
.ends
.subckt odd a b nokit_port
r1 a b 1k
.ends
