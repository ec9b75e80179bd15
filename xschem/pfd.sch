v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch: NAND-latch tri-state phase-frequency detector} 0 -260 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=fb}
C {opin.sym} -400 80 0 0 {name=p3 lab=up}
C {opin.sym} -400 120 0 0 {name=p4 lab=upb}
C {opin.sym} -400 160 0 0 {name=p5 lab=dn}
C {opin.sym} -400 200 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RWU w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=ref}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=slow_u}
T {window delay} 100 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MPWU l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 30 0 1 {name=l4 sig_type=std_logic lab=late_u}
C {lab_pin.sym} 400 0 0 0 {name=l5 sig_type=std_logic lab=slow_u}
C {lab_pin.sym} 440 0 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {window inverter} 520 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNWU l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l7 sig_type=std_logic lab=late_u}
C {lab_pin.sym} 860 30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l9 sig_type=std_logic lab=slow_u}
C {lab_pin.sym} 860 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {0.5/0.35 um pull-down, slow on purpose: closes the set window} 940 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNAUA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1280 30 0 1 {name=l12 sig_type=std_logic lab=set_u}
C {lab_pin.sym} 1240 0 0 0 {name=l13 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1280 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {set stack} 1360 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNAUB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 sig_type=std_logic lab=set_u}
C {lab_pin.sym} 1700 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l17 sig_type=std_logic lab=late_u}
C {lab_pin.sym} 1700 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {set stack, second device} 1780 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNAUC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l19 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2120 30 0 1 {name=l20 sig_type=std_logic lab=hold_u}
C {lab_pin.sym} 2080 0 0 0 {name=l21 sig_type=std_logic lab=up}
C {lab_pin.sym} 2120 0 0 1 {name=l22 sig_type=std_logic lab=vss}
T {hold stack} 2200 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 0 0 0 {name=MNAUD l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -30 0 1 {name=l23 sig_type=std_logic lab=hold_u}
C {lab_pin.sym} 2540 30 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 0 0 0 {name=l25 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2540 0 0 1 {name=l26 sig_type=std_logic lab=vss}
T {hold stack reset device, 3 um} 2620 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPAUA l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 290 0 1 {name=l28 sig_type=std_logic lab=pull_u}
C {lab_pin.sym} -20 260 0 0 {name=l29 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 260 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {pull-up} 100 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MPAUB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 290 0 1 {name=l32 sig_type=std_logic lab=pull_u}
C {lab_pin.sym} 400 260 0 0 {name=l33 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 440 260 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {reset pull-up in the stack, 2 um: static only} 520 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MPAUC l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l35 sig_type=std_logic lab=pull_u}
C {lab_pin.sym} 860 290 0 1 {name=l36 sig_type=std_logic lab=upb}
C {lab_pin.sym} 820 260 0 0 {name=l37 sig_type=std_logic lab=ref}
C {lab_pin.sym} 860 260 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {pull-up, 8 um} 940 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MPAUD l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l39 sig_type=std_logic lab=pull_u}
C {lab_pin.sym} 1280 290 0 1 {name=l40 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1240 260 0 0 {name=l41 sig_type=std_logic lab=late_u}
C {lab_pin.sym} 1280 260 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {pull-up, 8 um} 1360 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MPXU l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 290 0 1 {name=l44 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1660 260 0 0 {name=l45 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1700 260 0 1 {name=l46 sig_type=std_logic lab=vdd}
T {reset pull-up} 1780 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MPOU l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 290 0 1 {name=l48 sig_type=std_logic lab=up}
C {lab_pin.sym} 2080 260 0 0 {name=l49 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2120 260 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {output inverter} 2200 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 260 0 0 {name=MNOU l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 230 0 1 {name=l51 sig_type=std_logic lab=up}
C {lab_pin.sym} 2540 290 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 260 0 0 {name=l53 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2540 260 0 1 {name=l54 sig_type=std_logic lab=vss}
T {4 um: drives the dummy or main switch gate} 2620 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RWD w=0.5e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 1 {name=l55 sig_type=std_logic lab=fb}
C {lab_pin.sym} 0 550 0 1 {name=l56 sig_type=std_logic lab=slow_d}
T {window delay} 100 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=MPWD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 550 0 1 {name=l58 sig_type=std_logic lab=late_d}
C {lab_pin.sym} 400 520 0 0 {name=l59 sig_type=std_logic lab=slow_d}
C {lab_pin.sym} 440 520 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {window inverter} 520 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MNWD l=0.35u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l61 sig_type=std_logic lab=late_d}
C {lab_pin.sym} 860 550 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 520 0 0 {name=l63 sig_type=std_logic lab=slow_d}
C {lab_pin.sym} 860 520 0 1 {name=l64 sig_type=std_logic lab=vss}
T {0.5/0.35 um pull-down, slow on purpose: closes the set window} 940 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MNADA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l65 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1280 550 0 1 {name=l66 sig_type=std_logic lab=set_d}
C {lab_pin.sym} 1240 520 0 0 {name=l67 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1280 520 0 1 {name=l68 sig_type=std_logic lab=vss}
T {set stack} 1360 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=MNADB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l69 sig_type=std_logic lab=set_d}
C {lab_pin.sym} 1700 550 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 520 0 0 {name=l71 sig_type=std_logic lab=late_d}
C {lab_pin.sym} 1700 520 0 1 {name=l72 sig_type=std_logic lab=vss}
T {set stack, second device} 1780 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MNADC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l73 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2120 550 0 1 {name=l74 sig_type=std_logic lab=hold_d}
C {lab_pin.sym} 2080 520 0 0 {name=l75 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2120 520 0 1 {name=l76 sig_type=std_logic lab=vss}
T {hold stack} 2200 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 520 0 0 {name=MNADD l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 490 0 1 {name=l77 sig_type=std_logic lab=hold_d}
C {lab_pin.sym} 2540 550 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 520 0 0 {name=l79 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2540 520 0 1 {name=l80 sig_type=std_logic lab=vss}
T {hold stack reset device, 3 um} 2620 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPADA l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 810 0 1 {name=l82 sig_type=std_logic lab=pull_d}
C {lab_pin.sym} -20 780 0 0 {name=l83 sig_type=std_logic lab=dn}
C {lab_pin.sym} 20 780 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {pull-up} 100 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=MPADB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 810 0 1 {name=l86 sig_type=std_logic lab=pull_d}
C {lab_pin.sym} 400 780 0 0 {name=l87 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 440 780 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {reset pull-up in the stack, 2 um: static only} 520 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=MPADC l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l89 sig_type=std_logic lab=pull_d}
C {lab_pin.sym} 860 810 0 1 {name=l90 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 820 780 0 0 {name=l91 sig_type=std_logic lab=fb}
C {lab_pin.sym} 860 780 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {pull-up, 8 um} 940 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=MPADD l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l93 sig_type=std_logic lab=pull_d}
C {lab_pin.sym} 1280 810 0 1 {name=l94 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1240 780 0 0 {name=l95 sig_type=std_logic lab=late_d}
C {lab_pin.sym} 1280 780 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {pull-up, 8 um} 1360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=MPXD l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 810 0 1 {name=l98 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1660 780 0 0 {name=l99 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1700 780 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {reset pull-up} 1780 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=MPOD l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 810 0 1 {name=l102 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2080 780 0 0 {name=l103 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2120 780 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {output inverter} 2200 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 780 0 0 {name=MNOD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 750 0 1 {name=l105 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2540 810 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 780 0 0 {name=l107 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2540 780 0 1 {name=l108 sig_type=std_logic lab=vss}
T {4 um: drives the dummy or main switch gate} 2620 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPRA l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1070 0 1 {name=l110 sig_type=std_logic lab=rstb}
C {lab_pin.sym} -20 1040 0 0 {name=l111 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 1040 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {reset NAND} 100 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=MPRB l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1070 0 1 {name=l114 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 400 1040 0 0 {name=l115 sig_type=std_logic lab=dn}
C {lab_pin.sym} 440 1040 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {6 um: reset NAND drives four reset inputs} 520 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=MNRA l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l117 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 860 1070 0 1 {name=l118 sig_type=std_logic lab=rst_tail}
C {lab_pin.sym} 820 1040 0 0 {name=l119 sig_type=std_logic lab=up}
C {lab_pin.sym} 860 1040 0 1 {name=l120 sig_type=std_logic lab=vss}
T {6 um stack: fast reset assertion} 940 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=MNRB l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l121 sig_type=std_logic lab=rst_tail}
C {lab_pin.sym} 1280 1070 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1040 0 0 {name=l123 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1280 1040 0 1 {name=l124 sig_type=std_logic lab=vss}
T {6 um stack: fast reset assertion} 1360 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1040 0 0 {name=Cw_slow_u model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 1010 0 1 {name=l125 sig_type=std_logic lab=slow_u}
C {lab_pin.sym} 1680 1070 0 1 {name=l126 sig_type=std_logic lab=vss}
T {wire estimate} 1780 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1040 0 0 {name=Cw_slow_d model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 1010 0 1 {name=l127 sig_type=std_logic lab=slow_d}
C {lab_pin.sym} 2100 1070 0 1 {name=l128 sig_type=std_logic lab=vss}
T {wire estimate} 2200 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1040 0 0 {name=Cw_late_u model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2520 1010 0 1 {name=l129 sig_type=std_logic lab=late_u}
C {lab_pin.sym} 2520 1070 0 1 {name=l130 sig_type=std_logic lab=vss}
T {wire estimate} 2620 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=Cw_late_d model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l131 sig_type=std_logic lab=late_d}
C {lab_pin.sym} 0 1330 0 1 {name=l132 sig_type=std_logic lab=vss}
T {wire estimate} 100 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1300 0 0 {name=Cw_up model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l133 sig_type=std_logic lab=up}
C {lab_pin.sym} 420 1330 0 1 {name=l134 sig_type=std_logic lab=vss}
T {wire estimate} 520 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1300 0 0 {name=Cw_upb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 1270 0 1 {name=l135 sig_type=std_logic lab=upb}
C {lab_pin.sym} 840 1330 0 1 {name=l136 sig_type=std_logic lab=vss}
T {wire estimate} 940 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1300 0 0 {name=Cw_dn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 1 {name=l137 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1260 1330 0 1 {name=l138 sig_type=std_logic lab=vss}
T {wire estimate} 1360 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1300 0 0 {name=Cw_dnb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 1270 0 1 {name=l139 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1680 1330 0 1 {name=l140 sig_type=std_logic lab=vss}
T {wire estimate} 1780 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1300 0 0 {name=Cw_rstb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 1 {name=l141 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 2100 1330 0 1 {name=l142 sig_type=std_logic lab=vss}
T {wire estimate} 2200 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1300 0 0 {name=Cw_ref model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2520 1270 0 1 {name=l143 sig_type=std_logic lab=ref}
C {lab_pin.sym} 2520 1330 0 1 {name=l144 sig_type=std_logic lab=vss}
T {wire estimate} 2620 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=Cw_fb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1530 0 1 {name=l145 sig_type=std_logic lab=fb}
C {lab_pin.sym} 0 1590 0 1 {name=l146 sig_type=std_logic lab=vss}
T {wire estimate} 100 1520 0 0 0.2 0.2 {}
