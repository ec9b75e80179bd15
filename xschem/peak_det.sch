v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {peak_det: source-follower amplitude detector} 0 -260 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=vpk}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1.5u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=src}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {follower, long L sets the 0.42-0.64 V drop} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=1.5u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=src}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {follower} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=src}
C {lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {31k, 20 uA follower bias} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 sig_type=std_logic lab=src}
C {lab_pin.sym} 1200 30 0 0 {name=l12 sig_type=std_logic lab=vpk}
T {10k with C1 filters the 16 GHz ripple} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l13 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 1600 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {54 fF filter} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=Cw1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 330 0 0 {name=l16 sig_type=std_logic lab=vss}
T {inp wire} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 330 0 0 {name=l18 sig_type=std_logic lab=vss}
T {inn wire} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 300 0 0 {name=Cw3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l19 sig_type=std_logic lab=src}
C {lab_pin.sym} 800 330 0 0 {name=l20 sig_type=std_logic lab=vss}
T {src wire} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l21 sig_type=std_logic lab=vpk}
C {lab_pin.sym} 1200 330 0 0 {name=l22 sig_type=std_logic lab=vss}
T {vpk wire} 1140 350 0 0 0.2 0.2 {}
