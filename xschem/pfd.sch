v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch: NAND-latch tri-state phase-frequency detector with input buffers and enable} 0 -260 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 40 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {opin.sym} -400 120 0 0 {name=p4 lab=up}
C {opin.sym} -400 160 0 0 {name=p5 lab=upb}
C {opin.sym} -400 200 0 0 {name=p6 lab=dn}
C {opin.sym} -400 240 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB1U l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=ref_bufb}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ref}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {ref buffer, first inverter: its output clocks the flip-flop} 80 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNB1U l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=ref_bufb}
C {lab_pin.sym} 440 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=ref}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPB2U l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 30 0 1 {name=l10 sig_type=std_logic lab=ref_buf}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=ref_bufb}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {ref buffer, second inverter: ref_buf, where the loop measures} 920 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNB2U l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=ref_buf}
C {lab_pin.sym} 1280 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l15 sig_type=std_logic lab=ref_bufb}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MPCUA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 30 0 1 {name=l18 sig_type=std_logic lab=cu}
C {lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=ref_bufb}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {clock gate: c = !(ref_bufb & upb)} 1760 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPCUB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l22 sig_type=std_logic lab=cu}
C {lab_pin.sym} 2080 0 0 0 {name=l23 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNCUA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=cu}
C {lab_pin.sym} 20 290 0 1 {name=l26 sig_type=std_logic lab=cu_s1}
C {lab_pin.sym} -20 260 0 0 {name=l27 sig_type=std_logic lab=ref_bufb}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MNCUB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l29 sig_type=std_logic lab=cu_s1}
C {lab_pin.sym} 440 290 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 260 0 0 {name=l31 sig_type=std_logic lab=upb}
C {lab_pin.sym} 440 260 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MPAUA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 290 0 1 {name=l34 sig_type=std_logic lab=upb}
C {lab_pin.sym} 820 260 0 0 {name=l35 sig_type=std_logic lab=cu}
C {lab_pin.sym} 860 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {upb = !(c & b): low from the clock edge to reset} 920 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MPAUB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 290 0 1 {name=l38 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1240 260 0 0 {name=l39 sig_type=std_logic lab=bu}
C {lab_pin.sym} 1280 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=MNAUA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l41 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1700 290 0 1 {name=l42 sig_type=std_logic lab=upb_s1}
C {lab_pin.sym} 1660 260 0 0 {name=l43 sig_type=std_logic lab=cu}
C {lab_pin.sym} 1700 260 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=MNAUB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l45 sig_type=std_logic lab=upb_s1}
C {lab_pin.sym} 2120 290 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 260 0 0 {name=l47 sig_type=std_logic lab=bu}
C {lab_pin.sym} 2120 260 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPLUA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 550 0 1 {name=l50 sig_type=std_logic lab=bu}
C {lab_pin.sym} -20 520 0 0 {name=l51 sig_type=std_logic lab=du}
C {lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {latch: b = !(d & c), low while disarmed} 80 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=MPLUB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 550 0 1 {name=l54 sig_type=std_logic lab=bu}
C {lab_pin.sym} 400 520 0 0 {name=l55 sig_type=std_logic lab=cu}
C {lab_pin.sym} 440 520 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MNLUA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l57 sig_type=std_logic lab=bu}
C {lab_pin.sym} 860 550 0 1 {name=l58 sig_type=std_logic lab=bu_s1}
C {lab_pin.sym} 820 520 0 0 {name=l59 sig_type=std_logic lab=du}
C {lab_pin.sym} 860 520 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MNLUB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l61 sig_type=std_logic lab=bu_s1}
C {lab_pin.sym} 1280 550 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 520 0 0 {name=l63 sig_type=std_logic lab=cu}
C {lab_pin.sym} 1280 520 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=MPRUA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 550 0 1 {name=l66 sig_type=std_logic lab=du}
C {lab_pin.sym} 1660 520 0 0 {name=l67 sig_type=std_logic lab=bu}
C {lab_pin.sym} 1700 520 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {latch: d = !(rb & b & en), set by reset or en low} 1760 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=MPRUB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 550 0 1 {name=l70 sig_type=std_logic lab=du}
C {lab_pin.sym} 2080 520 0 0 {name=l71 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 520 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MPRUC l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 810 0 1 {name=l74 sig_type=std_logic lab=du}
C {lab_pin.sym} -20 780 0 0 {name=l75 sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 780 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=MNRUA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l77 sig_type=std_logic lab=du}
C {lab_pin.sym} 440 810 0 1 {name=l78 sig_type=std_logic lab=du_s1}
C {lab_pin.sym} 400 780 0 0 {name=l79 sig_type=std_logic lab=bu}
C {lab_pin.sym} 440 780 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MNRUB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l81 sig_type=std_logic lab=du_s1}
C {lab_pin.sym} 860 810 0 1 {name=l82 sig_type=std_logic lab=du_s2}
C {lab_pin.sym} 820 780 0 0 {name=l83 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 780 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=MNRUC l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l85 sig_type=std_logic lab=du_s2}
C {lab_pin.sym} 1280 810 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 780 0 0 {name=l87 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1280 780 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=MPOU l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 810 0 1 {name=l90 sig_type=std_logic lab=up}
C {lab_pin.sym} 1660 780 0 0 {name=l91 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1700 780 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {up output inverter} 1760 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MNOU l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l93 sig_type=std_logic lab=up}
C {lab_pin.sym} 2120 810 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 780 0 0 {name=l95 sig_type=std_logic lab=upb}
C {lab_pin.sym} 2120 780 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPB1D l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1070 0 1 {name=l98 sig_type=std_logic lab=fb_bufb}
C {lab_pin.sym} -20 1040 0 0 {name=l99 sig_type=std_logic lab=fb}
C {lab_pin.sym} 20 1040 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {fb buffer, first inverter: its output clocks the flip-flop} 80 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=MNB1D l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l101 sig_type=std_logic lab=fb_bufb}
C {lab_pin.sym} 440 1070 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1040 0 0 {name=l103 sig_type=std_logic lab=fb}
C {lab_pin.sym} 440 1040 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=MPB2D l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1070 0 1 {name=l106 sig_type=std_logic lab=fb_buf}
C {lab_pin.sym} 820 1040 0 0 {name=l107 sig_type=std_logic lab=fb_bufb}
C {lab_pin.sym} 860 1040 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {fb buffer, second inverter: fb_buf, where the loop measures} 920 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=MNB2D l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l109 sig_type=std_logic lab=fb_buf}
C {lab_pin.sym} 1280 1070 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1040 0 0 {name=l111 sig_type=std_logic lab=fb_bufb}
C {lab_pin.sym} 1280 1040 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1040 0 0 {name=MPCDA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1070 0 1 {name=l114 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1660 1040 0 0 {name=l115 sig_type=std_logic lab=fb_bufb}
C {lab_pin.sym} 1700 1040 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {clock gate: c = !(fb_bufb & dnb)} 1760 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=MPCDB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1070 0 1 {name=l118 sig_type=std_logic lab=cd}
C {lab_pin.sym} 2080 1040 0 0 {name=l119 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2120 1040 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNCDA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l121 sig_type=std_logic lab=cd}
C {lab_pin.sym} 20 1330 0 1 {name=l122 sig_type=std_logic lab=cd_s1}
C {lab_pin.sym} -20 1300 0 0 {name=l123 sig_type=std_logic lab=fb_bufb}
C {lab_pin.sym} 20 1300 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=MNCDB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l125 sig_type=std_logic lab=cd_s1}
C {lab_pin.sym} 440 1330 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1300 0 0 {name=l127 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 440 1300 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=MPADA l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1330 0 1 {name=l130 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 820 1300 0 0 {name=l131 sig_type=std_logic lab=cd}
C {lab_pin.sym} 860 1300 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {dnb = !(c & b): low from the clock edge to reset} 920 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1300 0 0 {name=MPADB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1330 0 1 {name=l134 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1240 1300 0 0 {name=l135 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1280 1300 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=MNADA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=l137 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1700 1330 0 1 {name=l138 sig_type=std_logic lab=dnb_s1}
C {lab_pin.sym} 1660 1300 0 0 {name=l139 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1700 1300 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=MNADB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l141 sig_type=std_logic lab=dnb_s1}
C {lab_pin.sym} 2120 1330 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 1300 0 0 {name=l143 sig_type=std_logic lab=bd}
C {lab_pin.sym} 2120 1300 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=MPLDA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1590 0 1 {name=l146 sig_type=std_logic lab=bd}
C {lab_pin.sym} -20 1560 0 0 {name=l147 sig_type=std_logic lab=dd}
C {lab_pin.sym} 20 1560 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {latch: b = !(d & c), low while disarmed} 80 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1560 0 0 {name=MPLDB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1590 0 1 {name=l150 sig_type=std_logic lab=bd}
C {lab_pin.sym} 400 1560 0 0 {name=l151 sig_type=std_logic lab=cd}
C {lab_pin.sym} 440 1560 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1560 0 0 {name=MNLDA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=l153 sig_type=std_logic lab=bd}
C {lab_pin.sym} 860 1590 0 1 {name=l154 sig_type=std_logic lab=bd_s1}
C {lab_pin.sym} 820 1560 0 0 {name=l155 sig_type=std_logic lab=dd}
C {lab_pin.sym} 860 1560 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1560 0 0 {name=MNLDB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=l157 sig_type=std_logic lab=bd_s1}
C {lab_pin.sym} 1280 1590 0 1 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1560 0 0 {name=l159 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1280 1560 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1560 0 0 {name=MPRDA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1590 0 1 {name=l162 sig_type=std_logic lab=dd}
C {lab_pin.sym} 1660 1560 0 0 {name=l163 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1700 1560 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {latch: d = !(rb & b & en), set by reset or en low} 1760 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1560 0 0 {name=MPRDB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1590 0 1 {name=l166 sig_type=std_logic lab=dd}
C {lab_pin.sym} 2080 1560 0 0 {name=l167 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 1560 0 1 {name=l168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MPRDC l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1850 0 1 {name=l170 sig_type=std_logic lab=dd}
C {lab_pin.sym} -20 1820 0 0 {name=l171 sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 1820 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1820 0 0 {name=MNRDA l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=l173 sig_type=std_logic lab=dd}
C {lab_pin.sym} 440 1850 0 1 {name=l174 sig_type=std_logic lab=dd_s1}
C {lab_pin.sym} 400 1820 0 0 {name=l175 sig_type=std_logic lab=bd}
C {lab_pin.sym} 440 1820 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1820 0 0 {name=MNRDB l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1790 0 1 {name=l177 sig_type=std_logic lab=dd_s1}
C {lab_pin.sym} 860 1850 0 1 {name=l178 sig_type=std_logic lab=dd_s2}
C {lab_pin.sym} 820 1820 0 0 {name=l179 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 1820 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1820 0 0 {name=MNRDC l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 1 {name=l181 sig_type=std_logic lab=dd_s2}
C {lab_pin.sym} 1280 1850 0 1 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1820 0 0 {name=l183 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1280 1820 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1820 0 0 {name=MPOD l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1850 0 1 {name=l186 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1660 1820 0 0 {name=l187 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1700 1820 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {dn output inverter} 1760 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1820 0 0 {name=MNOD l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 1 {name=l189 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2120 1850 0 1 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 1820 0 0 {name=l191 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2120 1820 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MPRSA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2110 0 1 {name=l194 sig_type=std_logic lab=rb}
C {lab_pin.sym} -20 2080 0 0 {name=l195 sig_type=std_logic lab=cu}
C {lab_pin.sym} 20 2080 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {reset NAND: rb low once both flip-flops hold (b & c)} 80 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2080 0 0 {name=MPRSB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2050 0 1 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2110 0 1 {name=l198 sig_type=std_logic lab=rb}
C {lab_pin.sym} 400 2080 0 0 {name=l199 sig_type=std_logic lab=cd}
C {lab_pin.sym} 440 2080 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2080 0 0 {name=MPRSC l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2050 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 2110 0 1 {name=l202 sig_type=std_logic lab=rb}
C {lab_pin.sym} 820 2080 0 0 {name=l203 sig_type=std_logic lab=bu}
C {lab_pin.sym} 860 2080 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2080 0 0 {name=MPRSD l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2050 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2110 0 1 {name=l206 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1240 2080 0 0 {name=l207 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1280 2080 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2080 0 0 {name=MNRSA l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2050 0 1 {name=l209 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1700 2110 0 1 {name=l210 sig_type=std_logic lab=rb_s1}
C {lab_pin.sym} 1660 2080 0 0 {name=l211 sig_type=std_logic lab=cu}
C {lab_pin.sym} 1700 2080 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2080 0 0 {name=MNRSB l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2050 0 1 {name=l213 sig_type=std_logic lab=rb_s1}
C {lab_pin.sym} 2120 2110 0 1 {name=l214 sig_type=std_logic lab=rb_s2}
C {lab_pin.sym} 2080 2080 0 0 {name=l215 sig_type=std_logic lab=cd}
C {lab_pin.sym} 2120 2080 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MNRSC l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l217 sig_type=std_logic lab=rb_s2}
C {lab_pin.sym} 20 2370 0 1 {name=l218 sig_type=std_logic lab=rb_s3}
C {lab_pin.sym} -20 2340 0 0 {name=l219 sig_type=std_logic lab=bu}
C {lab_pin.sym} 20 2340 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2340 0 0 {name=MNRSD l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2310 0 1 {name=l221 sig_type=std_logic lab=rb_s3}
C {lab_pin.sym} 440 2370 0 1 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 2340 0 0 {name=l223 sig_type=std_logic lab=bd}
C {lab_pin.sym} 440 2340 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2340 0 0 {name=Cw_ref_bufb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 2310 0 1 {name=l225 sig_type=std_logic lab=ref_bufb}
C {lab_pin.sym} 840 2370 0 1 {name=l226 sig_type=std_logic lab=vss}
T {wire estimate} 940 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2340 0 0 {name=Cw_fb_bufb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 2310 0 1 {name=l227 sig_type=std_logic lab=fb_bufb}
C {lab_pin.sym} 1260 2370 0 1 {name=l228 sig_type=std_logic lab=vss}
T {wire estimate} 1360 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2340 0 0 {name=Cw_ref_buf model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 2310 0 1 {name=l229 sig_type=std_logic lab=ref_buf}
C {lab_pin.sym} 1680 2370 0 1 {name=l230 sig_type=std_logic lab=vss}
T {wire estimate} 1780 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2340 0 0 {name=Cw_fb_buf model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 2310 0 1 {name=l231 sig_type=std_logic lab=fb_buf}
C {lab_pin.sym} 2100 2370 0 1 {name=l232 sig_type=std_logic lab=vss}
T {wire estimate} 2200 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=Cw_cu model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2570 0 1 {name=l233 sig_type=std_logic lab=cu}
C {lab_pin.sym} 0 2630 0 1 {name=l234 sig_type=std_logic lab=vss}
T {wire estimate} 100 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2600 0 0 {name=Cw_cd model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l235 sig_type=std_logic lab=cd}
C {lab_pin.sym} 420 2630 0 1 {name=l236 sig_type=std_logic lab=vss}
T {wire estimate} 520 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2600 0 0 {name=Cw_bu model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 2570 0 1 {name=l237 sig_type=std_logic lab=bu}
C {lab_pin.sym} 840 2630 0 1 {name=l238 sig_type=std_logic lab=vss}
T {wire estimate} 940 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2600 0 0 {name=Cw_bd model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 2570 0 1 {name=l239 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1260 2630 0 1 {name=l240 sig_type=std_logic lab=vss}
T {wire estimate} 1360 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2600 0 0 {name=Cw_du model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1680 2570 0 1 {name=l241 sig_type=std_logic lab=du}
C {lab_pin.sym} 1680 2630 0 1 {name=l242 sig_type=std_logic lab=vss}
T {wire estimate} 1780 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2600 0 0 {name=Cw_dd model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2100 2570 0 1 {name=l243 sig_type=std_logic lab=dd}
C {lab_pin.sym} 2100 2630 0 1 {name=l244 sig_type=std_logic lab=vss}
T {wire estimate} 2200 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2860 0 0 {name=Cw_rb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2830 0 1 {name=l245 sig_type=std_logic lab=rb}
C {lab_pin.sym} 0 2890 0 1 {name=l246 sig_type=std_logic lab=vss}
T {wire estimate} 100 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 2860 0 0 {name=Cw_up model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 2830 0 1 {name=l247 sig_type=std_logic lab=up}
C {lab_pin.sym} 420 2890 0 1 {name=l248 sig_type=std_logic lab=vss}
T {wire estimate} 520 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 2860 0 0 {name=Cw_dn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 2830 0 1 {name=l249 sig_type=std_logic lab=dn}
C {lab_pin.sym} 840 2890 0 1 {name=l250 sig_type=std_logic lab=vss}
T {wire estimate} 940 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 2860 0 0 {name=Cw_upb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 2830 0 1 {name=l251 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1260 2890 0 1 {name=l252 sig_type=std_logic lab=vss}
T {wire estimate} 1360 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 2860 0 0 {name=Cw_dnb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 2830 0 1 {name=l253 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1680 2890 0 1 {name=l254 sig_type=std_logic lab=vss}
T {wire estimate} 1780 2820 0 0 0.2 0.2 {}
