* oscillator cell for the phase-noise topology: varactor gates coupled to the tank, biased from a replica
.subckt vco outp outn vctrl band[0] tail[0] en settle ibias vdd vss
XM1 outp outn tail vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XM2 outn outp tail vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XMV1 vvar gp vvar vss sg13_lv_nmos w=34u l=0.3u ng=17 m=1 rfmode=1
XMV2 vvar gn vvar vss sg13_lv_nmos w=34u l=0.3u ng=17 m=1 rfmode=1
XRF vctrl vvar vss rppd w=6e-6 l=2.6e-6 m=1 b=0
XCF vvar vss cap_cmim w=40.8e-6 l=40.8e-6 m=1
XCCP outp gp cap_cmim w=18e-6 l=18e-6 m=1
XCCN outn gn cap_cmim w=18e-6 l=18e-6 m=1
XRBP gp vgbf vss rppd w=0.5e-6 l=3.5e-6 m=1 b=0
XRBN gn vgbf vss rppd w=0.5e-6 l=3.5e-6 m=1 b=0
XMREP vgb vgb rs vss sg13_lv_nmos w=60u l=0.3u ng=30 m=1
XRK rs vss vss rppd w=1e-6 l=44e-6 m=1 b=0
XRISO vgb vgbf vss rppd w=0.5e-6 l=800e-6 m=1 b=0
XC1 outp outn cap_cmim w=14.85e-6 l=14.85e-6 m=1
XCB0P outp bk0p cap_cmim w=4.15e-6 l=4.15e-6 m=1
XCB0N outn bk0n cap_cmim w=4.15e-6 l=4.15e-6 m=1
XMB0 bk0p band[0] bk0n vss sg13_lv_nmos w=11u l=0.13u ng=4 m=1
XRB0P bk0p bk0b vss rppd w=0.5e-6 l=80e-6 m=1 b=0
XMR ibias ibias vss vss sg13_lv_nmos w=8u l=0.5u ng=4 m=1
XMT tail gate vss vss sg13_lv_nmos w=80u l=0.5u ng=40 m=1
.ends
