v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp: clocked comparator on a static tail, with input filters and an SR latch} 0 -300 0 0 0.5 0.5 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=inm}
C {ipin.sym} -600 80 0 0 {name=p3 lab=clk}
C {opin.sym} -600 120 0 0 {name=p4 lab=out}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RI1 w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=inpf}
T {200 k with CI1: 200 ns keeps the kickback off vctrl} -60 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RI2 w=0.5e-6 l=385e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=inm}
C {lab_pin.sym} 320 30 0 0 {name=l4 sig_type=std_logic lab=inmf}
T {as RI1} 260 50 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CI1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l5 sig_type=std_logic lab=inpf}
C {lab_pin.sym} 640 30 0 0 {name=l6 sig_type=std_logic lab=vss}
T {1 pF, holds the kick charge} 580 50 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=CI2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l7 sig_type=std_logic lab=inmf}
C {lab_pin.sym} 960 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {as CI1} 900 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l9 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1260 0 0 1 {name=l10 sig_type=std_logic lab=inpf}
C {lab_pin.sym} 1300 30 0 0 {name=l11 sig_type=std_logic lab=src}
C {lab_pin.sym} 1300 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {input pair, 8 um2 for 2 mV offset sigma} 1220 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l13 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1580 0 0 1 {name=l14 sig_type=std_logic lab=inmf}
C {lab_pin.sym} 1620 30 0 0 {name=l15 sig_type=std_logic lab=src}
C {lab_pin.sym} 1620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {input pair} 1540 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=R1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l17 sig_type=std_logic lab=src}
C {lab_pin.sym} 1920 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {20 k static tail, so the pair does not switch with the clock} 1860 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 260 0 1 {name=l20 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 290 0 0 {name=l21 sig_type=std_logic lab=xa}
C {lab_pin.sym} 20 260 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {latch, long for matching} -60 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 260 0 1 {name=l24 sig_type=std_logic lab=xa}
C {lab_pin.sym} 340 290 0 0 {name=l25 sig_type=std_logic lab=xb}
C {lab_pin.sym} 340 260 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {latch, long for matching} 260 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 260 0 1 {name=l28 sig_type=std_logic lab=clk}
C {lab_pin.sym} 660 290 0 0 {name=l29 sig_type=std_logic lab=xa}
C {lab_pin.sym} 660 260 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {reset to vdd while clk is low} 580 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 260 0 1 {name=l32 sig_type=std_logic lab=clk}
C {lab_pin.sym} 980 290 0 0 {name=l33 sig_type=std_logic lab=xb}
C {lab_pin.sym} 980 260 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {reset to vdd while clk is low} 900 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 260 0 1 {name=l36 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1300 290 0 0 {name=l37 sig_type=std_logic lab=out}
C {lab_pin.sym} 1300 260 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {SR latch, set by xa low} 1220 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 260 0 1 {name=l40 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1620 290 0 0 {name=l41 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 260 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {SR latch} 1540 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 260 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 0 {name=l43 sig_type=std_logic lab=out}
C {lab_pin.sym} 1900 260 0 1 {name=l44 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1940 290 0 0 {name=l45 sig_type=std_logic lab=na}
C {lab_pin.sym} 1940 260 0 0 {name=l46 sig_type=std_logic lab=vss}
T {SR latch} 1860 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 260 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 230 0 0 {name=l47 sig_type=std_logic lab=na}
C {lab_pin.sym} 2220 260 0 1 {name=l48 sig_type=std_logic lab=outb}
C {lab_pin.sym} 2260 290 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 260 0 0 {name=l50 sig_type=std_logic lab=vss}
T {SR latch} 2180 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 520 0 1 {name=l52 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 550 0 0 {name=l53 sig_type=std_logic lab=outb}
C {lab_pin.sym} 20 520 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {SR latch, reset by xb low} -60 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 520 0 1 {name=l56 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 550 0 0 {name=l57 sig_type=std_logic lab=outb}
C {lab_pin.sym} 340 520 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {SR latch} 260 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l59 sig_type=std_logic lab=outb}
C {lab_pin.sym} 620 520 0 1 {name=l60 sig_type=std_logic lab=xb}
C {lab_pin.sym} 660 550 0 0 {name=l61 sig_type=std_logic lab=nb}
C {lab_pin.sym} 660 520 0 0 {name=l62 sig_type=std_logic lab=vss}
T {SR latch} 580 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l63 sig_type=std_logic lab=nb}
C {lab_pin.sym} 940 520 0 1 {name=l64 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 550 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 520 0 0 {name=l66 sig_type=std_logic lab=vss}
T {SR latch} 900 570 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=Cw1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l67 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 810 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 780 0 0 {name=Cw2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 320 750 0 0 {name=l69 sig_type=std_logic lab=inm}
C {lab_pin.sym} 320 810 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 780 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 640 750 0 0 {name=l71 sig_type=std_logic lab=inpf}
C {lab_pin.sym} 640 810 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 780 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 750 0 0 {name=l73 sig_type=std_logic lab=inmf}
C {lab_pin.sym} 960 810 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 780 0 0 {name=Cw5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l75 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1280 810 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 780 0 0 {name=Cw6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 750 0 0 {name=l77 sig_type=std_logic lab=src}
C {lab_pin.sym} 1600 810 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 780 0 0 {name=Cw7 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1920 750 0 0 {name=l79 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1920 810 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 780 0 0 {name=Cw8 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 2240 750 0 0 {name=l81 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2240 810 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=Cw9 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l83 sig_type=std_logic lab=na}
C {lab_pin.sym} 0 1070 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1040 0 0 {name=Cw10 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l85 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 1070 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1040 0 0 {name=Cw11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l87 sig_type=std_logic lab=out}
C {lab_pin.sym} 640 1070 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1040 0 0 {name=Cw12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 1010 0 0 {name=l89 sig_type=std_logic lab=outb}
C {lab_pin.sym} 960 1070 0 0 {name=l90 sig_type=std_logic lab=vss}
