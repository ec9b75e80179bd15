v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_div2: TSPC toggle stage} 0 -260 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 40 0 0 {name=p2 lab=q}
C {opin.sym} -400 80 0 0 {name=p3 lab=qb}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l0d sig_type=std_logic lab=q}
C {lab_pin.sym} -20 0 0 1 {name=l0g sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 -30 0 0 {name=l0s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l0b sig_type=std_logic lab=vdd}
T {output inverter, shared as stage-1 pull-up} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1d sig_type=std_logic lab=q}
C {lab_pin.sym} 380 0 0 1 {name=l1g sig_type=std_logic lab=qb}
C {lab_pin.sym} 420 30 0 0 {name=l1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l1b sig_type=std_logic lab=vss}
T {output inverter pull-down} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l2d sig_type=std_logic lab=a}
C {lab_pin.sym} 780 0 0 1 {name=l2g sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 -30 0 0 {name=l2s sig_type=std_logic lab=q}
C {lab_pin.sym} 820 0 0 0 {name=l2b sig_type=std_logic lab=vdd}
T {stage 1 opens on clk low} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l3d sig_type=std_logic lab=a}
C {lab_pin.sym} 1180 0 0 1 {name=l3g sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 30 0 0 {name=l3s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l3b sig_type=std_logic lab=vss}
T {stage 1 pull-down, strong low on a} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l4d sig_type=std_logic lab=b}
C {lab_pin.sym} 1580 0 0 1 {name=l4g sig_type=std_logic lab=clk}
C {lab_pin.sym} 1620 -30 0 0 {name=l4s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l4b sig_type=std_logic lab=vdd}
T {stage 2 precharge} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l5d sig_type=std_logic lab=b}
C {lab_pin.sym} 1980 0 0 1 {name=l5g sig_type=std_logic lab=a}
C {lab_pin.sym} 2020 30 0 0 {name=l5s sig_type=std_logic lab=s2}
C {lab_pin.sym} 2020 0 0 0 {name=l5b sig_type=std_logic lab=vss}
T {stage 2 evaluate} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l6d sig_type=std_logic lab=s2}
C {lab_pin.sym} -20 300 0 1 {name=l6g sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 330 0 0 {name=l6s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l6b sig_type=std_logic lab=vss}
T {stage 2 foot} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M8 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l7d sig_type=std_logic lab=qb}
C {lab_pin.sym} 380 300 0 1 {name=l7g sig_type=std_logic lab=b}
C {lab_pin.sym} 420 270 0 0 {name=l7s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 300 0 0 {name=l7b sig_type=std_logic lab=vdd}
T {stage 3 pull-up} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l8d sig_type=std_logic lab=qb}
C {lab_pin.sym} 780 300 0 1 {name=l8g sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 330 0 0 {name=l8s sig_type=std_logic lab=s3}
C {lab_pin.sym} 820 300 0 0 {name=l8b sig_type=std_logic lab=vss}
T {stage 3 clocked pull-down} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l9d sig_type=std_logic lab=s3}
C {lab_pin.sym} 1180 300 0 1 {name=l9g sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 330 0 0 {name=l9s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l9b sig_type=std_logic lab=vss}
T {stage 3 pull-down} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 300 0 0 {name=Cw1 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l10p sig_type=std_logic lab=q}
C {lab_pin.sym} 1600 330 0 0 {name=l10m sig_type=std_logic lab=vss}
T {about 10 um to the next stage} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=Cw2 model=cparasitic C=0.8f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l11p sig_type=std_logic lab=qb}
C {lab_pin.sym} 2000 330 0 0 {name=l11m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=Cw3 model=cparasitic C=0.4f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l12p sig_type=std_logic lab=a}
C {lab_pin.sym} 0 630 0 0 {name=l12m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=Cw4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l13p sig_type=std_logic lab=b}
C {lab_pin.sym} 400 630 0 0 {name=l13m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=Cw5 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l14p sig_type=std_logic lab=s2}
C {lab_pin.sym} 800 630 0 0 {name=l14m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=Cw6 model=cparasitic C=0.1f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l15p sig_type=std_logic lab=s3}
C {lab_pin.sym} 1200 630 0 0 {name=l15m sig_type=std_logic lab=vss}
