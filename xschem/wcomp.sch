v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wcomp: window comparator, rail-to-rail preamplifier ahead of a clocked latch} 0 -300 0 0 0.5 0.5 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=inm}
C {ipin.sym} -600 80 0 0 {name=p3 lab=clk}
C {opin.sym} -600 120 0 0 {name=p4 lab=out}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=on}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tn}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {NMOS pair for the top of the window, 16 um2 for matching} -60 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=op}
C {lab_pin.sym} 300 0 0 1 {name=l6 sig_type=std_logic lab=inm}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=tn}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {NMOS pair} 260 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=R1 w=0.5e-6 l=73e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l9 sig_type=std_logic lab=tn}
C {lab_pin.sym} 640 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {static tail, about 10 uA at 0.80 V; the pair fades out below 0.45 V} 580 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M3 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l11 sig_type=std_logic lab=tp}
C {lab_pin.sym} 940 0 0 1 {name=l12 sig_type=std_logic lab=inp}
C {lab_pin.sym} 980 30 0 0 {name=l13 sig_type=std_logic lab=da}
C {lab_pin.sym} 980 0 0 0 {name=l14 sig_type=std_logic lab=tp}
T {PMOS pair for the bottom of the window, own well} 900 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M4 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l15 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1260 0 0 1 {name=l16 sig_type=std_logic lab=inm}
C {lab_pin.sym} 1300 30 0 0 {name=l17 sig_type=std_logic lab=db}
C {lab_pin.sym} 1300 0 0 0 {name=l18 sig_type=std_logic lab=tp}
T {PMOS pair} 1220 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R2 w=0.5e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 30 0 0 {name=l20 sig_type=std_logic lab=tp}
T {static tail, about 10 uA at 0.35 V; the pair fades out above 0.6 V} 1540 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=M5 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 0 {name=l21 sig_type=std_logic lab=da}
C {lab_pin.sym} 1900 0 0 1 {name=l22 sig_type=std_logic lab=da}
C {lab_pin.sym} 1940 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {folds the PMOS pair onto the loads, long for matching} 1860 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=M6 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l25 sig_type=std_logic lab=db}
C {lab_pin.sym} 2220 0 0 1 {name=l26 sig_type=std_logic lab=db}
C {lab_pin.sym} 2260 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {as M5} 2180 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M7 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l29 sig_type=std_logic lab=op}
C {lab_pin.sym} -20 260 0 1 {name=l30 sig_type=std_logic lab=da}
C {lab_pin.sym} 20 290 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l32 sig_type=std_logic lab=vss}
T {mirror of M5 on the opposite load, so both pairs act alike} -60 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l33 sig_type=std_logic lab=on}
C {lab_pin.sym} 300 260 0 1 {name=l34 sig_type=std_logic lab=db}
C {lab_pin.sym} 340 290 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 260 0 0 {name=l36 sig_type=std_logic lab=vss}
T {mirror of M6} 260 310 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 640 260 0 0 {name=R3 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 230 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 290 0 0 {name=l38 sig_type=std_logic lab=on}
T {load, gain 4 to 7, outputs 0.2 to 0.45 V below vdd} 580 310 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 960 260 0 0 {name=R4 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 230 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 290 0 0 {name=l40 sig_type=std_logic lab=op}
T {as R3} 900 310 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1280 260 0 0 {name=CO1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l41 sig_type=std_logic lab=on}
C {lab_pin.sym} 1280 290 0 0 {name=l42 sig_type=std_logic lab=vss}
T {1 pF, shorts the latch's kick at 62.5 MHz before it reaches the pairs} 1220 310 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1600 260 0 0 {name=CO2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 230 0 0 {name=l43 sig_type=std_logic lab=op}
C {lab_pin.sym} 1600 290 0 0 {name=l44 sig_type=std_logic lab=vss}
T {as CO1} 1540 310 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1920 260 0 0 {name=RI1 w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 230 0 0 {name=l45 sig_type=std_logic lab=op}
C {lab_pin.sym} 1920 290 0 0 {name=l46 sig_type=std_logic lab=inpf}
T {200 k with CI1 (200 ns) holds the kick off the preamplifier} 1860 310 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2240 260 0 0 {name=RI2 w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 230 0 0 {name=l47 sig_type=std_logic lab=on}
C {lab_pin.sym} 2240 290 0 0 {name=l48 sig_type=std_logic lab=inmf}
T {as RI1} 2180 310 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=CI1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l49 sig_type=std_logic lab=inpf}
C {lab_pin.sym} 0 550 0 0 {name=l50 sig_type=std_logic lab=vss}
T {1 pF, holds the kick charge} -60 570 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 320 520 0 0 {name=CI2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 490 0 0 {name=l51 sig_type=std_logic lab=inmf}
C {lab_pin.sym} 320 550 0 0 {name=l52 sig_type=std_logic lab=vss}
T {as CI1} 260 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=M9 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l53 sig_type=std_logic lab=xa}
C {lab_pin.sym} 620 520 0 1 {name=l54 sig_type=std_logic lab=inpf}
C {lab_pin.sym} 660 550 0 0 {name=l55 sig_type=std_logic lab=src}
C {lab_pin.sym} 660 520 0 0 {name=l56 sig_type=std_logic lab=vss}
T {latch input pair, 8 um2 as in comp} 580 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=M10 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l57 sig_type=std_logic lab=xb}
C {lab_pin.sym} 940 520 0 1 {name=l58 sig_type=std_logic lab=inmf}
C {lab_pin.sym} 980 550 0 0 {name=l59 sig_type=std_logic lab=src}
C {lab_pin.sym} 980 520 0 0 {name=l60 sig_type=std_logic lab=vss}
T {latch input pair} 900 570 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1280 520 0 0 {name=R5 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 490 0 0 {name=l61 sig_type=std_logic lab=src}
C {lab_pin.sym} 1280 550 0 0 {name=l62 sig_type=std_logic lab=vss}
T {20 k static tail, so the pair does not switch with the clock} 1220 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 520 0 0 {name=M11 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 520 0 1 {name=l64 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1620 550 0 0 {name=l65 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1620 520 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {latch, long for matching} 1540 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 520 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 520 0 1 {name=l68 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1940 550 0 0 {name=l69 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1940 520 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {latch, long for matching} 1860 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 520 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 490 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 520 0 1 {name=l72 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2260 550 0 0 {name=l73 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2260 520 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {reset to vdd while clk is low} 2180 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 780 0 1 {name=l76 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 810 0 0 {name=l77 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 780 0 0 {name=l78 sig_type=std_logic lab=vdd}
T {reset to vdd while clk is low} -60 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 780 0 1 {name=l80 sig_type=std_logic lab=xa}
C {lab_pin.sym} 340 810 0 0 {name=l81 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 780 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {SR latch, set by xa low} 260 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 780 0 1 {name=l84 sig_type=std_logic lab=outb}
C {lab_pin.sym} 660 810 0 0 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} 660 780 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {SR latch} 580 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l87 sig_type=std_logic lab=out}
C {lab_pin.sym} 940 780 0 1 {name=l88 sig_type=std_logic lab=xa}
C {lab_pin.sym} 980 810 0 0 {name=l89 sig_type=std_logic lab=na}
C {lab_pin.sym} 980 780 0 0 {name=l90 sig_type=std_logic lab=vss}
T {SR latch} 900 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l91 sig_type=std_logic lab=na}
C {lab_pin.sym} 1260 780 0 1 {name=l92 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1300 810 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 780 0 0 {name=l94 sig_type=std_logic lab=vss}
T {SR latch} 1220 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 780 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 780 0 1 {name=l96 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1620 810 0 0 {name=l97 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1620 780 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {SR latch, reset by xb low} 1540 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 780 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 750 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 780 0 1 {name=l100 sig_type=std_logic lab=out}
C {lab_pin.sym} 1940 810 0 0 {name=l101 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1940 780 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {SR latch} 1860 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 780 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 750 0 0 {name=l103 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2220 780 0 1 {name=l104 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2260 810 0 0 {name=l105 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2260 780 0 0 {name=l106 sig_type=std_logic lab=vss}
T {SR latch} 2180 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l107 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 1040 0 1 {name=l108 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 1070 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l110 sig_type=std_logic lab=vss}
T {SR latch} -60 1090 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 320 1040 0 0 {name=Cw1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l111 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 1070 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1040 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l113 sig_type=std_logic lab=inm}
C {lab_pin.sym} 640 1070 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1040 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 1010 0 0 {name=l115 sig_type=std_logic lab=tn}
C {lab_pin.sym} 960 1070 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1040 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l117 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1280 1070 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1040 0 0 {name=Cw5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 1010 0 0 {name=l119 sig_type=std_logic lab=da}
C {lab_pin.sym} 1600 1070 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 1040 0 0 {name=Cw6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1920 1010 0 0 {name=l121 sig_type=std_logic lab=db}
C {lab_pin.sym} 1920 1070 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 1040 0 0 {name=Cw7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2240 1010 0 0 {name=l123 sig_type=std_logic lab=on}
C {lab_pin.sym} 2240 1070 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=Cw8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l125 sig_type=std_logic lab=op}
C {lab_pin.sym} 0 1330 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1300 0 0 {name=Cw9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l127 sig_type=std_logic lab=inpf}
C {lab_pin.sym} 320 1330 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1300 0 0 {name=Cw10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 640 1270 0 0 {name=l129 sig_type=std_logic lab=inmf}
C {lab_pin.sym} 640 1330 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1300 0 0 {name=Cw11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 1270 0 0 {name=l131 sig_type=std_logic lab=clk}
C {lab_pin.sym} 960 1330 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1300 0 0 {name=Cw12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l133 sig_type=std_logic lab=src}
C {lab_pin.sym} 1280 1330 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1300 0 0 {name=Cw13 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1600 1270 0 0 {name=l135 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1600 1330 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 1300 0 0 {name=Cw14 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1920 1270 0 0 {name=l137 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1920 1330 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 1300 0 0 {name=Cw15 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 2240 1270 0 0 {name=l139 sig_type=std_logic lab=na}
C {lab_pin.sym} 2240 1330 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=Cw16 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l141 sig_type=std_logic lab=nb}
C {lab_pin.sym} 0 1590 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1560 0 0 {name=Cw17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l143 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 1590 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1560 0 0 {name=Cw18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 640 1530 0 0 {name=l145 sig_type=std_logic lab=outb}
C {lab_pin.sym} 640 1590 0 0 {name=l146 sig_type=std_logic lab=vss}
