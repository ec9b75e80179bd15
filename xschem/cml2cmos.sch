v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos: CML to CMOS buffer} 0 -260 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l0p sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 30 0 0 {name=l0m sig_type=std_logic lab=a}
T {coupling, three inversions follow} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=0.5e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l1p sig_type=std_logic lab=b}
C {lab_pin.sym} 400 30 0 0 {name=l1m sig_type=std_logic lab=a}
T {self bias at the trip point; leaks vdd/R when disabled} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l2d sig_type=std_logic lab=b}
C {lab_pin.sym} 780 0 0 1 {name=l2g sig_type=std_logic lab=a}
C {lab_pin.sym} 820 -30 0 0 {name=l2s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l2b sig_type=std_logic lab=vdd}
T {input inverter, biased at its trip point} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l3d sig_type=std_logic lab=b}
C {lab_pin.sym} 1180 0 0 1 {name=l3g sig_type=std_logic lab=a}
C {lab_pin.sym} 1220 30 0 0 {name=l3s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l3b sig_type=std_logic lab=vss}
T {input inverter, same ratio as M4/M5 and M6/M7} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l4d sig_type=std_logic lab=a}
C {lab_pin.sym} 1580 0 0 1 {name=l4g sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 -30 0 0 {name=l4s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l4b sig_type=std_logic lab=vdd}
T {disabled: a high, so out is low} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M4 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l5d sig_type=std_logic lab=c}
C {lab_pin.sym} 1980 0 0 1 {name=l5g sig_type=std_logic lab=b}
C {lab_pin.sym} 2020 -30 0 0 {name=l5s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l5b sig_type=std_logic lab=vdd}
T {predriver, fanout about 2} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l6d sig_type=std_logic lab=c}
C {lab_pin.sym} -20 300 0 1 {name=l6g sig_type=std_logic lab=b}
C {lab_pin.sym} 20 330 0 0 {name=l6s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l6b sig_type=std_logic lab=vss}
T {predriver} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l7d sig_type=std_logic lab=out}
C {lab_pin.sym} 380 300 0 1 {name=l7g sig_type=std_logic lab=c}
C {lab_pin.sym} 420 270 0 0 {name=l7s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l7b sig_type=std_logic lab=vdd}
T {driver, 50 fF plus a TSPC clock} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M7 l=0.13u w=6.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l8d sig_type=std_logic lab=out}
C {lab_pin.sym} 780 300 0 1 {name=l8g sig_type=std_logic lab=c}
C {lab_pin.sym} 820 330 0 0 {name=l8s sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l8b sig_type=std_logic lab=vss}
T {driver} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=Cw1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l9p sig_type=std_logic lab=a}
C {lab_pin.sym} 1200 330 0 0 {name=l9m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 300 0 0 {name=Cw2 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l10p sig_type=std_logic lab=b}
C {lab_pin.sym} 1600 330 0 0 {name=l10m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l11p sig_type=std_logic lab=c}
C {lab_pin.sym} 2000 330 0 0 {name=l11m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l12p sig_type=std_logic lab=out}
C {lab_pin.sym} 0 630 0 0 {name=l12m sig_type=std_logic lab=vss}
T {driver to pin} -60 650 0 0 0.2 0.2 {}
