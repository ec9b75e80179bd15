v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bandgap: current-mode bandgap reference with start-up} 0 -300 0 0 0.5 0.5 {}
C {opin.sym} -600 0 0 0 {name=p1 lab=vbg}
C {ipin.sym} -600 40 0 0 {name=p2 lab=en}
C {iopin.sym} -600 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {core mirror: wide and long, weak inversion leaves 0.23 V of drain headroom at 1.08 V and -40 C} -60 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M2 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 0 0 1 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=b}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {core mirror: wide and long, weak inversion leaves 0.23 V of drain headroom at 1.08 V and -40 C} 260 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M3 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l10 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {output copy of the core current into R3} 580 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M4 l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 0 0 1 {name=l14 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=nb}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {quarter copy biases the amplifier tail} 900 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1260 0 0 1 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1300 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {tail bias diode} 1220 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1580 0 0 1 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1620 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {amplifier tail, about 4 uA} 1540 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M7 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l25 sig_type=std_logic lab=ld}
C {lab_pin.sym} 1900 0 0 1 {name=l26 sig_type=std_logic lab=b}
C {lab_pin.sym} 1940 30 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1940 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {b drives the diode side, so the loop through pg is negative} 1860 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=M8 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l29 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2220 0 0 1 {name=l30 sig_type=std_logic lab=a}
C {lab_pin.sym} 2260 30 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2260 0 0 0 {name=l32 sig_type=std_logic lab=vss}
T {input pair works from the VBE common mode} 2180 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M9 l=2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 260 0 1 {name=l34 sig_type=std_logic lab=ld}
C {lab_pin.sym} 20 290 0 0 {name=l35 sig_type=std_logic lab=ld}
C {lab_pin.sym} 20 260 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {load density matches M1 so ld equals pg and the offset is small} -60 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=M10 l=2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 260 0 1 {name=l38 sig_type=std_logic lab=ld}
C {lab_pin.sym} 340 290 0 0 {name=l39 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 260 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {mirror load, output pg} 260 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 260 0 1 {name=l42 sig_type=std_logic lab=en}
C {lab_pin.sym} 660 290 0 0 {name=l43 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 260 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {en low holds pg at vdd and stops every branch} 580 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=M12 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 260 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 290 0 0 {name=l47 sig_type=std_logic lab=kick}
C {lab_pin.sym} 980 260 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {weak start-up pull-up from vdd, about 50 nA once vbg holds the kick low} 900 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l49 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1260 260 0 1 {name=l50 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1300 290 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 260 0 0 {name=l52 sig_type=std_logic lab=vss}
T {ends the kick once vbg is up} 1220 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M14 l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l53 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1580 260 0 1 {name=l54 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1620 290 0 0 {name=l55 sig_type=std_logic lab=ks}
C {lab_pin.sym} 1620 260 0 0 {name=l56 sig_type=std_logic lab=vss}
T {kick pulls pg low while the core is off; L 5 um keeps its leakage off pg when hot} 1540 310 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 1920 260 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=2e-6 l=5e-6 m=1}
C {lab_pin.sym} 1940 290 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 260 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 230 0 0 {name=l59 sig_type=std_logic lab=a}
T {unit emitter, 10 um2 keeps VBE low for the headroom} 1860 310 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 2240 260 0 0 {name=Q2a model=pnpMPA spiceprefix=X w=2e-6 l=5e-6 m=1}
C {lab_pin.sym} 2260 290 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 260 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 230 0 0 {name=l62 sig_type=std_logic lab=q2}
T {eight units, ratio 8} 2180 310 0 0 0.18 0.18 {}
C {sg13g2_pr/pnpMPA.sym} 0 520 0 0 {name=Q2b model=pnpMPA spiceprefix=X w=2e-6 l=5e-6 m=1}
C {lab_pin.sym} 20 550 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 520 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 490 0 0 {name=l65 sig_type=std_logic lab=q2}
C {sg13g2_pr/pnpMPA.sym} 320 520 0 0 {name=Q2c model=pnpMPA spiceprefix=X w=2e-6 l=5e-6 m=1}
C {lab_pin.sym} 340 550 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 520 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 490 0 0 {name=l68 sig_type=std_logic lab=q2}
C {sg13g2_pr/pnpMPA.sym} 640 520 0 0 {name=Q2d model=pnpMPA spiceprefix=X w=2e-6 l=5e-6 m=1}
C {lab_pin.sym} 660 550 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 520 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 490 0 0 {name=l71 sig_type=std_logic lab=q2}
C {sg13g2_pr/pnpMPA.sym} 960 520 0 0 {name=Q2e model=pnpMPA spiceprefix=X w=2e-6 l=5e-6 m=1}
C {lab_pin.sym} 980 550 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 520 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 490 0 0 {name=l74 sig_type=std_logic lab=q2}
C {sg13g2_pr/pnpMPA.sym} 1280 520 0 0 {name=Q2f model=pnpMPA spiceprefix=X w=2e-6 l=5e-6 m=1}
C {lab_pin.sym} 1300 550 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 520 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 490 0 0 {name=l77 sig_type=std_logic lab=q2}
C {sg13g2_pr/pnpMPA.sym} 1600 520 0 0 {name=Q2g model=pnpMPA spiceprefix=X w=2e-6 l=5e-6 m=1}
C {lab_pin.sym} 1620 550 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 520 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 490 0 0 {name=l80 sig_type=std_logic lab=q2}
C {sg13g2_pr/pnpMPA.sym} 1920 520 0 0 {name=Q2h model=pnpMPA spiceprefix=X w=2e-6 l=5e-6 m=1}
C {lab_pin.sym} 1940 550 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 520 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 490 0 0 {name=l83 sig_type=std_logic lab=q2}
C {sg13g2_pr/rppd.sym} 2240 520 0 0 {name=R1 w=1e-6 l=31.46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 490 0 0 {name=l84 sig_type=std_logic lab=b}
C {lab_pin.sym} 2240 550 0 0 {name=l85 sig_type=std_logic lab=q2}
T {PTAT resistor, 8.2 kOhm} 2180 570 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R2A w=1e-6 l=286.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l86 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 810 0 0 {name=l87 sig_type=std_logic lab=vss}
T {CTAT resistor, 74 kOhm, sets R2/R1 = 9 for a flat vbg} -60 830 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 320 780 0 0 {name=R2B w=1e-6 l=286.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 750 0 0 {name=l88 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 810 0 0 {name=l89 sig_type=std_logic lab=vss}
T {CTAT resistor, matches R2A} 260 830 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 640 780 0 0 {name=R3 w=1e-6 l=137.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 750 0 0 {name=l90 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 640 810 0 0 {name=l91 sig_type=std_logic lab=vss}
T {output resistor, 35.5 kOhm centres vbg on 0.6 V over the corners} 580 830 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 960 780 0 0 {name=Cw1 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 960 750 0 0 {name=l92 sig_type=std_logic lab=pg}
C {lab_pin.sym} 960 810 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 780 0 0 {name=Cw2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l94 sig_type=std_logic lab=a}
C {lab_pin.sym} 1280 810 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 780 0 0 {name=Cw3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 750 0 0 {name=l96 sig_type=std_logic lab=b}
C {lab_pin.sym} 1600 810 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 780 0 0 {name=Cw4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1920 750 0 0 {name=l98 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1920 810 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 780 0 0 {name=Cw5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2240 750 0 0 {name=l100 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 2240 810 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=Cw6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l102 sig_type=std_logic lab=nb}
C {lab_pin.sym} 0 1070 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1040 0 0 {name=Cw7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l104 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 1070 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1040 0 0 {name=Cw8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l106 sig_type=std_logic lab=ld}
C {lab_pin.sym} 640 1070 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1040 0 0 {name=Cw9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 1010 0 0 {name=l108 sig_type=std_logic lab=kick}
C {lab_pin.sym} 960 1070 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1040 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 1010 0 0 {name=l110 sig_type=std_logic lab=ks}
C {lab_pin.sym} 1260 1040 0 1 {name=l111 sig_type=std_logic lab=en}
C {lab_pin.sym} 1300 1070 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1040 0 0 {name=l113 sig_type=std_logic lab=vss}
T {en low opens the kick path, so a disabled cell draws no current} 1220 1090 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1040 0 0 {name=Cw10 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1600 1010 0 0 {name=l114 sig_type=std_logic lab=ks}
C {lab_pin.sym} 1600 1070 0 0 {name=l115 sig_type=std_logic lab=vss}
T {ks wire} 1540 1090 0 0 0.18 0.18 {}
