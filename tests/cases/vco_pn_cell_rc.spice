* the same cell with a local RC at the varactor control node
.subckt vco outp outn vctrl band[0] tail[0] en ibias vdd vss
XM1 outp outn tail vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XM2 outn outp tail vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XMV1 vvar outp vvar vss sg13_lv_nmos w=30u l=0.3u ng=15 m=1 rfmode=1
XMV2 vvar outn vvar vss sg13_lv_nmos w=30u l=0.3u ng=15 m=1 rfmode=1
XC1 outp outn cap_cmim w=14.85e-6 l=14.85e-6 m=1
XCB0P outp bk0p cap_cmim w=4.15e-6 l=4.15e-6 m=1
XCB0N outn bk0n cap_cmim w=4.15e-6 l=4.15e-6 m=1
XMB0 bk0p band[0] bk0n vss sg13_lv_nmos w=11u l=0.13u ng=4 m=1
XMBP0 bk0b band[0] vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XRB0P bk0p bk0b vss rppd w=0.5e-6 l=80e-6 m=1 b=0
XMR ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1
XMEN ibias en gate vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMT tail gate vss vss sg13_lv_nmos w=80u l=0.5u ng=16 m=1
XMT0 td0 gate vss vss sg13_lv_nmos w=20u l=0.5u ng=4 m=1
XMS0 tail tail[0] td0 vss sg13_lv_nmos w=5u l=0.13u ng=2 m=1
XRV vctrl vvar vss rppd w=2e-6 l=1.5e-6 m=1 b=0
XCV vvar vss cap_cmim w=40e-6 l=40e-6 m=1
XCw27 outp vss cparasitic C=10f
.ends
