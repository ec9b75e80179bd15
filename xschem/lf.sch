v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lf.sch: second-order loop filter, rppd and MIM} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=30.50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vzero}
T {series R, 7.91 kohm, 8.86 kohm at the high-resistance corner} 100 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C1A model=cap_cmim w=68.38e-6 l=68.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=vzero}
C {lab_pin.sym} 420 30 0 1 {name=l4 sig_type=std_logic lab=vss}
T {a quarter of C1 at 1.5 fF/um2} 520 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C1B model=cap_cmim w=68.38e-6 l=68.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l5 sig_type=std_logic lab=vzero}
C {lab_pin.sym} 840 30 0 1 {name=l6 sig_type=std_logic lab=vss}
T {a quarter of C1 at 1.5 fF/um2} 940 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=C1C model=cap_cmim w=68.38e-6 l=68.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l7 sig_type=std_logic lab=vzero}
C {lab_pin.sym} 1260 30 0 1 {name=l8 sig_type=std_logic lab=vss}
T {a quarter of C1 at 1.5 fF/um2} 1360 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C1D model=cap_cmim w=68.38e-6 l=68.38e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 230 0 1 {name=l9 sig_type=std_logic lab=vzero}
C {lab_pin.sym} 0 290 0 1 {name=l10 sig_type=std_logic lab=vss}
T {a quarter of C1 at 1.5 fF/um2} 100 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 260 0 0 {name=C2 model=cap_cmim w=15.28e-6 l=15.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l11 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 420 290 0 1 {name=l12 sig_type=std_logic lab=vss}
T {shunt C2, 0.35 pF: with the varactor node's 1.0 pF the 1.35 pF of the loop budget} 520 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 260 0 0 {name=Cw_vctrl model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 230 0 1 {name=l13 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 840 290 0 1 {name=l14 sig_type=std_logic lab=vss}
T {wire estimate} 940 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 260 0 0 {name=Cw_vzero model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1260 230 0 1 {name=l15 sig_type=std_logic lab=vzero}
C {lab_pin.sym} 1260 290 0 1 {name=l16 sig_type=std_logic lab=vss}
T {wire estimate} 1360 220 0 0 0.2 0.2 {}
