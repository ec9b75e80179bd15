v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cml_div2: CML quadrature divide-by-2} 0 -260 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=i}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib}
C {opin.sym} -400 160 0 0 {name=p5 lab=q}
C {opin.sym} -400 200 0 0 {name=p6 lab=qb}
C {ipin.sym} -400 240 0 0 {name=p7 lab=ibias}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l0d sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 1 {name=l0g sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l0s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l0b sig_type=std_logic lab=vss}
T {mirror diode, 100 uA in; 0.65 um for 1.2x latch current} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l1d sig_type=std_logic lab=xt_i}
C {lab_pin.sym} 380 0 0 1 {name=l1g sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 420 30 0 0 {name=l1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l1b sig_type=std_logic lab=vss}
T {I clock device and tail, tracks on inp high} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l2d sig_type=std_logic lab=xh_i}
C {lab_pin.sym} 780 0 0 1 {name=l2g sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 820 30 0 0 {name=l2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l2b sig_type=std_logic lab=vss}
T {I clock device and tail, holds on inn high} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l3d sig_type=std_logic lab=ib}
C {lab_pin.sym} 1180 0 0 1 {name=l3g sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 30 0 0 {name=l3s sig_type=std_logic lab=xt_i}
C {lab_pin.sym} 1220 0 0 0 {name=l3b sig_type=std_logic lab=vss}
T {I track pair} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l4d sig_type=std_logic lab=i}
C {lab_pin.sym} 1580 0 0 1 {name=l4g sig_type=std_logic lab=q}
C {lab_pin.sym} 1620 30 0 0 {name=l4s sig_type=std_logic lab=xt_i}
C {lab_pin.sym} 1620 0 0 0 {name=l4b sig_type=std_logic lab=vss}
T {I track pair} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l5d sig_type=std_logic lab=ib}
C {lab_pin.sym} 1980 0 0 1 {name=l5g sig_type=std_logic lab=i}
C {lab_pin.sym} 2020 30 0 0 {name=l5s sig_type=std_logic lab=xh_i}
C {lab_pin.sym} 2020 0 0 0 {name=l5b sig_type=std_logic lab=vss}
T {I hold pair, loop gain above 1} 1940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l6d sig_type=std_logic lab=i}
C {lab_pin.sym} -20 300 0 1 {name=l6g sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 330 0 0 {name=l6s sig_type=std_logic lab=xh_i}
C {lab_pin.sym} 20 300 0 0 {name=l6b sig_type=std_logic lab=vss}
T {I hold pair} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M8 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l7d sig_type=std_logic lab=xt_q}
C {lab_pin.sym} 380 300 0 1 {name=l7g sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 420 330 0 0 {name=l7s sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l7b sig_type=std_logic lab=vss}
T {Q clock device and tail, tracks on inn high} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M9 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l8d sig_type=std_logic lab=xh_q}
C {lab_pin.sym} 780 300 0 1 {name=l8g sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 820 330 0 0 {name=l8s sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l8b sig_type=std_logic lab=vss}
T {Q clock device and tail, holds on inp high} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M10 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l9d sig_type=std_logic lab=qb}
C {lab_pin.sym} 1180 300 0 1 {name=l9g sig_type=std_logic lab=i}
C {lab_pin.sym} 1220 330 0 0 {name=l9s sig_type=std_logic lab=xt_q}
C {lab_pin.sym} 1220 300 0 0 {name=l9b sig_type=std_logic lab=vss}
T {Q track pair} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M11 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l10d sig_type=std_logic lab=q}
C {lab_pin.sym} 1580 300 0 1 {name=l10g sig_type=std_logic lab=ib}
C {lab_pin.sym} 1620 330 0 0 {name=l10s sig_type=std_logic lab=xt_q}
C {lab_pin.sym} 1620 300 0 0 {name=l10b sig_type=std_logic lab=vss}
T {Q track pair} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M12 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l11d sig_type=std_logic lab=qb}
C {lab_pin.sym} 1980 300 0 1 {name=l11g sig_type=std_logic lab=q}
C {lab_pin.sym} 2020 330 0 0 {name=l11s sig_type=std_logic lab=xh_q}
C {lab_pin.sym} 2020 300 0 0 {name=l11b sig_type=std_logic lab=vss}
T {Q hold pair} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l12d sig_type=std_logic lab=q}
C {lab_pin.sym} -20 600 0 1 {name=l12g sig_type=std_logic lab=qb}
C {lab_pin.sym} 20 630 0 0 {name=l12s sig_type=std_logic lab=xh_q}
C {lab_pin.sym} 20 600 0 0 {name=l12b sig_type=std_logic lab=vss}
T {Q hold pair} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=R1 w=2.4e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 0 {name=l13p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 630 0 0 {name=l13m sig_type=std_logic lab=i}
T {load, swing = latch current x R; 2.4 um keeps it at 1.2x current} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R2 w=2.4e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l14p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 630 0 0 {name=l14m sig_type=std_logic lab=ib}
T {load} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R3 w=2.4e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l15p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 630 0 0 {name=l15m sig_type=std_logic lab=q}
T {load} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R4 w=2.4e-6 l=2.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l16p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 630 0 0 {name=l16m sig_type=std_logic lab=qb}
T {load} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=C1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l17p sig_type=std_logic lab=inp}
C {lab_pin.sym} 2000 630 0 0 {name=l17m sig_type=std_logic lab=ck_p}
T {clock coupling, tank DC is vdd} 1940 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C2 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l18p sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 930 0 0 {name=l18m sig_type=std_logic lab=ck_n}
T {clock coupling} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=R5 w=0.5e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 0 {name=l19p sig_type=std_logic lab=ibias}
C {lab_pin.sym} 400 930 0 0 {name=l19m sig_type=std_logic lab=ck_p}
T {mirror bias to the clock gates} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=R6 w=0.5e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=l20p sig_type=std_logic lab=ibias}
C {lab_pin.sym} 800 930 0 0 {name=l20m sig_type=std_logic lab=ck_n}
T {mirror bias to the clock gates} 740 950 0 0 0.2 0.2 {}
