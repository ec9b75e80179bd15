v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco: NMOS cross-coupled LC oscillator core, tank coil outside} 0 -260 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 40 0 0 {name=p2 lab=outn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 120 0 0 {name=p4 lab=band[3]}
C {ipin.sym} -400 160 0 0 {name=p5 lab=band[2]}
C {ipin.sym} -400 200 0 0 {name=p6 lab=band[1]}
C {ipin.sym} -400 240 0 0 {name=p7 lab=band[0]}
C {ipin.sym} -400 280 0 0 {name=p8 lab=tail[4]}
C {ipin.sym} -400 320 0 0 {name=p9 lab=tail[3]}
C {ipin.sym} -400 360 0 0 {name=p10 lab=tail[2]}
C {ipin.sym} -400 400 0 0 {name=p11 lab=tail[1]}
C {ipin.sym} -400 440 0 0 {name=p12 lab=tail[0]}
C {ipin.sym} -400 480 0 0 {name=p13 lab=en}
C {ipin.sym} -400 520 0 0 {name=p17 lab=settle}
C {ipin.sym} -400 560 0 0 {name=p14 lab=ibias}
C {iopin.sym} -400 600 0 0 {name=p15 lab=vdd}
C {iopin.sym} -400 640 0 0 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {cross-coupled pair, 2 um fingers} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=outp}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pair} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MV1 l=0.3u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=gp}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {low half of the varactor, gate AC-coupled to the tank and biased 0.12 V under the replica, diffusions on vvar} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MV2 l=0.3u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {low half} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C1 model=cap_cmim w=14.85e-6 l=14.85e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1600 30 0 0 {name=l18 sig_type=std_logic lab=outn}
T {fixed tank capacitance, sets the top band} 1540 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CB0P model=cap_cmim w=4.15e-6 l=4.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 330 0 0 {name=l20 sig_type=std_logic lab=bk0p}
T {bank bit 0, 1 x 9.4 fF differential} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CB0N model=cap_cmim w=4.15e-6 l=4.15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 330 0 0 {name=l22 sig_type=std_logic lab=bk0n}
T {bank bit 0} 340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MB0 l=0.13u w=11u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l23 sig_type=std_logic lab=bk0p}
C {lab_pin.sym} 780 300 0 1 {name=l24 sig_type=std_logic lab=band[0]}
C {lab_pin.sym} 820 330 0 0 {name=l25 sig_type=std_logic lab=bk0n}
C {lab_pin.sym} 820 300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {switch, on-branch Q about 25 at 8 GHz (estimate)} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MBP0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 300 0 1 {name=l28 sig_type=std_logic lab=band[0]}
C {lab_pin.sym} 1220 330 0 0 {name=l29 sig_type=std_logic lab=bk0b}
C {lab_pin.sym} 1220 300 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {bit inverter} 1140 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MBN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l31 sig_type=std_logic lab=bk0b}
C {lab_pin.sym} 1580 300 0 1 {name=l32 sig_type=std_logic lab=band[0]}
C {lab_pin.sym} 1620 330 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 300 0 0 {name=l34 sig_type=std_logic lab=vss}
T {bit inverter} 1540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=RB0P w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 0 {name=l35 sig_type=std_logic lab=bk0p}
C {lab_pin.sym} 2000 330 0 0 {name=l36 sig_type=std_logic lab=bk0b}
T {41k, holds the plates at vdd when off so the junctions stay reverse-biased} 1940 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RB0N w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l37 sig_type=std_logic lab=bk0n}
C {lab_pin.sym} 0 630 0 0 {name=l38 sig_type=std_logic lab=bk0b}
T {41k bias} -60 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=Cw1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l39 sig_type=std_logic lab=bk0p}
C {lab_pin.sym} 400 630 0 0 {name=l40 sig_type=std_logic lab=vss}
T {bk0p wire} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=Cw2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l41 sig_type=std_logic lab=bk0n}
C {lab_pin.sym} 800 630 0 0 {name=l42 sig_type=std_logic lab=vss}
T {bk0n wire} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=Cw3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l43 sig_type=std_logic lab=bk0b}
C {lab_pin.sym} 1200 630 0 0 {name=l44 sig_type=std_logic lab=vss}
T {bk0b wire} 1140 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 600 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l45 sig_type=std_logic lab=band[0]}
C {lab_pin.sym} 1600 630 0 0 {name=l46 sig_type=std_logic lab=vss}
T {band[0] wire} 1540 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CB1P model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l47 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 930 0 0 {name=l48 sig_type=std_logic lab=bk1p}
T {bank bit 1, 2 x 9.4 fF differential} -60 950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=CB1N model=cap_cmim w=5.75e-6 l=5.75e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 930 0 0 {name=l50 sig_type=std_logic lab=bk1n}
T {bank bit 1} 340 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MB1 l=0.13u w=22u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l51 sig_type=std_logic lab=bk1p}
C {lab_pin.sym} 780 900 0 1 {name=l52 sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 820 930 0 0 {name=l53 sig_type=std_logic lab=bk1n}
C {lab_pin.sym} 820 900 0 0 {name=l54 sig_type=std_logic lab=vss}
T {switch, on-branch Q about 25 at 8 GHz (estimate)} 740 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MBP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 900 0 1 {name=l56 sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 1220 930 0 0 {name=l57 sig_type=std_logic lab=bk1b}
C {lab_pin.sym} 1220 900 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {bit inverter} 1140 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l59 sig_type=std_logic lab=bk1b}
C {lab_pin.sym} 1580 900 0 1 {name=l60 sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 1620 930 0 0 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l62 sig_type=std_logic lab=vss}
T {bit inverter} 1540 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=RB1P w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l63 sig_type=std_logic lab=bk1p}
C {lab_pin.sym} 2000 930 0 0 {name=l64 sig_type=std_logic lab=bk1b}
T {41k, holds the plates at vdd when off so the junctions stay reverse-biased} 1940 950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RB1N w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l65 sig_type=std_logic lab=bk1n}
C {lab_pin.sym} 0 1230 0 0 {name=l66 sig_type=std_logic lab=bk1b}
T {41k bias} -60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=Cw5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 0 {name=l67 sig_type=std_logic lab=bk1p}
C {lab_pin.sym} 400 1230 0 0 {name=l68 sig_type=std_logic lab=vss}
T {bk1p wire} 340 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1200 0 0 {name=Cw6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l69 sig_type=std_logic lab=bk1n}
C {lab_pin.sym} 800 1230 0 0 {name=l70 sig_type=std_logic lab=vss}
T {bk1n wire} 740 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=Cw7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l71 sig_type=std_logic lab=bk1b}
C {lab_pin.sym} 1200 1230 0 0 {name=l72 sig_type=std_logic lab=vss}
T {bk1b wire} 1140 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1200 0 0 {name=Cw8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l73 sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 1600 1230 0 0 {name=l74 sig_type=std_logic lab=vss}
T {band[1] wire} 1540 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CB2P model=cap_cmim w=8.04e-6 l=8.04e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l75 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 1530 0 0 {name=l76 sig_type=std_logic lab=bk2p}
T {bank bit 2, 4 x 9.4 fF differential} -60 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=CB2N model=cap_cmim w=8.04e-6 l=8.04e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l77 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 1530 0 0 {name=l78 sig_type=std_logic lab=bk2n}
T {bank bit 2} 340 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MB2 l=0.13u w=44u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l79 sig_type=std_logic lab=bk2p}
C {lab_pin.sym} 780 1500 0 1 {name=l80 sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 820 1530 0 0 {name=l81 sig_type=std_logic lab=bk2n}
C {lab_pin.sym} 820 1500 0 0 {name=l82 sig_type=std_logic lab=vss}
T {switch, on-branch Q about 25 at 8 GHz (estimate)} 740 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MBP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1500 0 1 {name=l84 sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 1220 1530 0 0 {name=l85 sig_type=std_logic lab=bk2b}
C {lab_pin.sym} 1220 1500 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {bit inverter} 1140 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l87 sig_type=std_logic lab=bk2b}
C {lab_pin.sym} 1580 1500 0 1 {name=l88 sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 1620 1530 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1500 0 0 {name=l90 sig_type=std_logic lab=vss}
T {bit inverter} 1540 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1500 0 0 {name=RB2P w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1470 0 0 {name=l91 sig_type=std_logic lab=bk2p}
C {lab_pin.sym} 2000 1530 0 0 {name=l92 sig_type=std_logic lab=bk2b}
T {41k, holds the plates at vdd when off so the junctions stay reverse-biased} 1940 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RB2N w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l93 sig_type=std_logic lab=bk2n}
C {lab_pin.sym} 0 1830 0 0 {name=l94 sig_type=std_logic lab=bk2b}
T {41k bias} -60 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=Cw9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l95 sig_type=std_logic lab=bk2p}
C {lab_pin.sym} 400 1830 0 0 {name=l96 sig_type=std_logic lab=vss}
T {bk2p wire} 340 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1800 0 0 {name=Cw10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l97 sig_type=std_logic lab=bk2n}
C {lab_pin.sym} 800 1830 0 0 {name=l98 sig_type=std_logic lab=vss}
T {bk2n wire} 740 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=Cw11 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 0 {name=l99 sig_type=std_logic lab=bk2b}
C {lab_pin.sym} 1200 1830 0 0 {name=l100 sig_type=std_logic lab=vss}
T {bk2b wire} 1140 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1800 0 0 {name=Cw12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 1770 0 0 {name=l101 sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 1600 1830 0 0 {name=l102 sig_type=std_logic lab=vss}
T {band[2] wire} 1540 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=CB3P model=cap_cmim w=11.29e-6 l=11.29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l103 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 2130 0 0 {name=l104 sig_type=std_logic lab=bk3p}
T {bank bit 3, 8 x 9.4 fF differential} -60 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2100 0 0 {name=CB3N model=cap_cmim w=11.29e-6 l=11.29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 2070 0 0 {name=l105 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 2130 0 0 {name=l106 sig_type=std_logic lab=bk3n}
T {bank bit 3} 340 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MB3 l=0.13u w=88u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 0 {name=l107 sig_type=std_logic lab=bk3p}
C {lab_pin.sym} 780 2100 0 1 {name=l108 sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 820 2130 0 0 {name=l109 sig_type=std_logic lab=bk3n}
C {lab_pin.sym} 820 2100 0 0 {name=l110 sig_type=std_logic lab=vss}
T {switch, on-branch Q about 25 at 8 GHz (estimate)} 740 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=MBP3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 2100 0 1 {name=l112 sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 1220 2130 0 0 {name=l113 sig_type=std_logic lab=bk3b}
C {lab_pin.sym} 1220 2100 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {bit inverter} 1140 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=MBN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l115 sig_type=std_logic lab=bk3b}
C {lab_pin.sym} 1580 2100 0 1 {name=l116 sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 1620 2130 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2100 0 0 {name=l118 sig_type=std_logic lab=vss}
T {bit inverter} 1540 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 2100 0 0 {name=RB3P w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2070 0 0 {name=l119 sig_type=std_logic lab=bk3p}
C {lab_pin.sym} 2000 2130 0 0 {name=l120 sig_type=std_logic lab=bk3b}
T {41k, holds the plates at vdd when off so the junctions stay reverse-biased} 1940 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RB3N w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l121 sig_type=std_logic lab=bk3n}
C {lab_pin.sym} 0 2430 0 0 {name=l122 sig_type=std_logic lab=bk3b}
T {41k bias} -60 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2400 0 0 {name=Cw13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 2370 0 0 {name=l123 sig_type=std_logic lab=bk3p}
C {lab_pin.sym} 400 2430 0 0 {name=l124 sig_type=std_logic lab=vss}
T {bk3p wire} 340 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2400 0 0 {name=Cw14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 2370 0 0 {name=l125 sig_type=std_logic lab=bk3n}
C {lab_pin.sym} 800 2430 0 0 {name=l126 sig_type=std_logic lab=vss}
T {bk3n wire} 740 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2400 0 0 {name=Cw15 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l127 sig_type=std_logic lab=bk3b}
C {lab_pin.sym} 1200 2430 0 0 {name=l128 sig_type=std_logic lab=vss}
T {bk3b wire} 1140 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2400 0 0 {name=Cw16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 0 {name=l129 sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 1600 2430 0 0 {name=l130 sig_type=std_logic lab=vss}
T {band[3] wire} 1540 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=MR l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l131 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 2700 0 1 {name=l132 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 2730 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2700 0 0 {name=l134 sig_type=std_logic lab=vss}
T {mirror diode, 100 uA in} -60 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=MEN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l135 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 2700 0 1 {name=l136 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 2730 0 0 {name=l137 sig_type=std_logic lab=gfil}
C {lab_pin.sym} 420 2700 0 0 {name=l138 sig_type=std_logic lab=vss}
T {passes the mirror gate while en is high, wide so the bypassed filter settles fast} 340 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2700 0 0 {name=MOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2670 0 0 {name=l139 sig_type=std_logic lab=gate}
C {lab_pin.sym} 780 2700 0 1 {name=l140 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 2730 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2700 0 0 {name=l142 sig_type=std_logic lab=vss}
T {grounds the tail gates while en is low} 740 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=MEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 2700 0 1 {name=l144 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 2730 0 0 {name=l145 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 2700 0 0 {name=l146 sig_type=std_logic lab=vdd}
T {en inverter} 1140 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2700 0 0 {name=MEN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 0 {name=l147 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1580 2700 0 1 {name=l148 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 2730 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2700 0 0 {name=l150 sig_type=std_logic lab=vss}
T {en inverter} 1540 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2700 0 0 {name=CG model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2670 0 0 {name=l151 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2000 2730 0 0 {name=l152 sig_type=std_logic lab=vss}
T {15 pF, with RT and the tail gates a corner near 40 kHz} 1940 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MT l=0.5u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l153 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 3000 0 1 {name=l154 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 3030 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l156 sig_type=std_logic lab=vss}
T {fixed 1 mA tail (10x)} -60 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3000 0 0 {name=MT0 l=0.5u w=36u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=l157 sig_type=std_logic lab=td0}
C {lab_pin.sym} 380 3000 0 1 {name=l158 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 3030 0 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 3000 0 0 {name=l160 sig_type=std_logic lab=vss}
T {tail bit 0, 0.45 mA DC} 340 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 0 {name=MS0 l=0.13u w=9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=l161 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 3000 0 1 {name=l162 sig_type=std_logic lab=tail[0]}
C {lab_pin.sym} 820 3030 0 0 {name=l163 sig_type=std_logic lab=td0}
C {lab_pin.sym} 820 3000 0 0 {name=l164 sig_type=std_logic lab=vss}
T {tail bit switch, about 30 mV drop} 740 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3000 0 0 {name=Cw17 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 2970 0 0 {name=l165 sig_type=std_logic lab=td0}
C {lab_pin.sym} 1200 3030 0 0 {name=l166 sig_type=std_logic lab=vss}
T {td0 wire} 1140 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3000 0 0 {name=Cw18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 2970 0 0 {name=l167 sig_type=std_logic lab=tail[0]}
C {lab_pin.sym} 1600 3030 0 0 {name=l168 sig_type=std_logic lab=vss}
T {tail[0] wire} 1540 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=MT1 l=0.5u w=72u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2970 0 0 {name=l169 sig_type=std_logic lab=td1}
C {lab_pin.sym} 1980 3000 0 1 {name=l170 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2020 3030 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 3000 0 0 {name=l172 sig_type=std_logic lab=vss}
T {tail bit 1, 0.9 mA DC} 1940 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MS1 l=0.13u w=18u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l173 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 3300 0 1 {name=l174 sig_type=std_logic lab=tail[1]}
C {lab_pin.sym} 20 3330 0 0 {name=l175 sig_type=std_logic lab=td1}
C {lab_pin.sym} 20 3300 0 0 {name=l176 sig_type=std_logic lab=vss}
T {tail bit switch, about 30 mV drop} -60 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 3300 0 0 {name=Cw19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 3270 0 0 {name=l177 sig_type=std_logic lab=td1}
C {lab_pin.sym} 400 3330 0 0 {name=l178 sig_type=std_logic lab=vss}
T {td1 wire} 340 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3300 0 0 {name=Cw20 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 3270 0 0 {name=l179 sig_type=std_logic lab=tail[1]}
C {lab_pin.sym} 800 3330 0 0 {name=l180 sig_type=std_logic lab=vss}
T {tail[1] wire} 740 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3300 0 0 {name=MT2 l=0.5u w=144u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3270 0 0 {name=l181 sig_type=std_logic lab=td2}
C {lab_pin.sym} 1180 3300 0 1 {name=l182 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 3330 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 3300 0 0 {name=l184 sig_type=std_logic lab=vss}
T {tail bit 2, 1.8 mA DC} 1140 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3300 0 0 {name=MS2 l=0.13u w=36u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3270 0 0 {name=l185 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1580 3300 0 1 {name=l186 sig_type=std_logic lab=tail[2]}
C {lab_pin.sym} 1620 3330 0 0 {name=l187 sig_type=std_logic lab=td2}
C {lab_pin.sym} 1620 3300 0 0 {name=l188 sig_type=std_logic lab=vss}
T {tail bit switch, about 30 mV drop} 1540 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3300 0 0 {name=Cw21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 3270 0 0 {name=l189 sig_type=std_logic lab=td2}
C {lab_pin.sym} 2000 3330 0 0 {name=l190 sig_type=std_logic lab=vss}
T {td2 wire} 1940 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3600 0 0 {name=Cw22 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=l191 sig_type=std_logic lab=tail[2]}
C {lab_pin.sym} 0 3630 0 0 {name=l192 sig_type=std_logic lab=vss}
T {tail[2] wire} -60 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3600 0 0 {name=MT3 l=0.5u w=288u ng=144 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3570 0 0 {name=l193 sig_type=std_logic lab=td3}
C {lab_pin.sym} 380 3600 0 1 {name=l194 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 3630 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 3600 0 0 {name=l196 sig_type=std_logic lab=vss}
T {tail bit 3, 3.6 mA DC} 340 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3600 0 0 {name=MS3 l=0.13u w=72u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3570 0 0 {name=l197 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 3600 0 1 {name=l198 sig_type=std_logic lab=tail[3]}
C {lab_pin.sym} 820 3630 0 0 {name=l199 sig_type=std_logic lab=td3}
C {lab_pin.sym} 820 3600 0 0 {name=l200 sig_type=std_logic lab=vss}
T {tail bit switch, about 30 mV drop} 740 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3600 0 0 {name=Cw23 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 3570 0 0 {name=l201 sig_type=std_logic lab=td3}
C {lab_pin.sym} 1200 3630 0 0 {name=l202 sig_type=std_logic lab=vss}
T {td3 wire} 1140 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3600 0 0 {name=Cw24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 3570 0 0 {name=l203 sig_type=std_logic lab=tail[3]}
C {lab_pin.sym} 1600 3630 0 0 {name=l204 sig_type=std_logic lab=vss}
T {tail[3] wire} 1540 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3600 0 0 {name=MT4 l=0.5u w=576u ng=288 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3570 0 0 {name=l205 sig_type=std_logic lab=td4}
C {lab_pin.sym} 1980 3600 0 1 {name=l206 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2020 3630 0 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 3600 0 0 {name=l208 sig_type=std_logic lab=vss}
T {tail bit 4, 7.2 mA DC; triode at the top codes limits code 31 to about 9 mA at slow} 1940 3650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3900 0 0 {name=MS4 l=0.13u w=144u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3870 0 0 {name=l209 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 3900 0 1 {name=l210 sig_type=std_logic lab=tail[4]}
C {lab_pin.sym} 20 3930 0 0 {name=l211 sig_type=std_logic lab=td4}
C {lab_pin.sym} 20 3900 0 0 {name=l212 sig_type=std_logic lab=vss}
T {tail bit switch, about 30 mV drop} -60 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 3900 0 0 {name=Cw25 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 3870 0 0 {name=l213 sig_type=std_logic lab=td4}
C {lab_pin.sym} 400 3930 0 0 {name=l214 sig_type=std_logic lab=vss}
T {td4 wire} 340 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3900 0 0 {name=Cw26 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 3870 0 0 {name=l215 sig_type=std_logic lab=tail[4]}
C {lab_pin.sym} 800 3930 0 0 {name=l216 sig_type=std_logic lab=vss}
T {tail[4] wire} 740 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4200 0 0 {name=Cw27 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 4170 0 0 {name=l217 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 4230 0 0 {name=l218 sig_type=std_logic lab=vss}
T {outp wire, tank routing to coil, divider and detector} -60 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 4200 0 0 {name=Cw28 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 4170 0 0 {name=l219 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 4230 0 0 {name=l220 sig_type=std_logic lab=vss}
T {outn wire, tank routing to coil, divider and detector} 340 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 4200 0 0 {name=Cw29 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 4170 0 0 {name=l221 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 800 4230 0 0 {name=l222 sig_type=std_logic lab=vss}
T {vctrl wire, local} 740 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 4200 0 0 {name=Cw30 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 4170 0 0 {name=l223 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1200 4230 0 0 {name=l224 sig_type=std_logic lab=vss}
T {tail wire, local} 1140 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 4200 0 0 {name=Cw31 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 4170 0 0 {name=l225 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1600 4230 0 0 {name=l226 sig_type=std_logic lab=vss}
T {gate wire, local} 1540 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 4200 0 0 {name=Cw32 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 4170 0 0 {name=l227 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2000 4230 0 0 {name=l228 sig_type=std_logic lab=vss}
T {ibias wire, local} 1940 4250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 4500 0 0 {name=Cw33 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 4470 0 0 {name=l229 sig_type=std_logic lab=enb}
C {lab_pin.sym} 0 4530 0 0 {name=l230 sig_type=std_logic lab=vss}
T {enb wire, local} -60 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 4500 0 0 {name=Cw34 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 4470 0 0 {name=l231 sig_type=std_logic lab=en}
C {lab_pin.sym} 400 4530 0 0 {name=l232 sig_type=std_logic lab=vss}
T {en wire, local} 340 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 4800 0 0 {name=RF w=2e-6 l=2.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4770 0 0 {name=l233 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 4830 0 0 {name=l234 sig_type=std_logic lab=vvar}
T {330 ohm, with CF a pole near 420 MHz that keeps the varactors' 2f0 current off vctrl} -60 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 4800 0 0 {name=CF model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 4770 0 0 {name=l235 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 400 4830 0 0 {name=l236 sig_type=std_logic lab=vss}
T {1.0 pF; it hangs on vctrl below the pole, so it takes 1 pF of the filter's C2} 340 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 4800 0 0 {name=Cw35 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 4770 0 0 {name=l237 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 800 4830 0 0 {name=l238 sig_type=std_logic lab=vss}
T {vvar wire} 740 4850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 5100 0 0 {name=CCP model=cap_cmim w=12.7e-6 l=12.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 5070 0 0 {name=l239 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 5130 0 0 {name=l240 sig_type=std_logic lab=gp}
T {243 fF, about six times its half varactor, keeps most of its tuning} -60 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 5100 0 0 {name=CCN model=cap_cmim w=12.7e-6 l=12.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 5070 0 0 {name=l241 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 5130 0 0 {name=l242 sig_type=std_logic lab=gn}
T {coupling cap} 340 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 5100 0 0 {name=RBP w=0.5e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 5070 0 0 {name=l243 sig_type=std_logic lab=gp}
C {lab_pin.sym} 800 5130 0 0 {name=l244 sig_type=std_logic lab=vgbfl}
T {4 kOhm a half, the pair in parallel under 5 % of the tank loss} 740 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 5100 0 0 {name=RBN w=0.5e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 5070 0 0 {name=l245 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1200 5130 0 0 {name=l246 sig_type=std_logic lab=vgbfl}
T {low gate bias} 1140 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 5100 0 0 {name=MC l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 5070 0 0 {name=l247 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 1580 5100 0 1 {name=l248 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 5130 0 0 {name=l249 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 5100 0 0 {name=l250 sig_type=std_logic lab=vss}
T {half of MR, 50 uA for the replica} 1540 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 5100 0 0 {name=MPD l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 5070 0 0 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 5100 0 1 {name=l252 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 2020 5130 0 0 {name=l253 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 2020 5100 0 0 {name=l254 sig_type=std_logic lab=vdd}
T {replica mirror, weak inversion} 1940 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5400 0 0 {name=MPS l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5370 0 0 {name=l255 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 5400 0 1 {name=l256 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 20 5430 0 0 {name=l257 sig_type=std_logic lab=vgbh}
C {lab_pin.sym} 20 5400 0 0 {name=l258 sig_type=std_logic lab=vdd}
T {replica source, 40 um so it stays saturated with 0.11 V left under the high tap at slow} -60 5450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5400 0 0 {name=MREP l=0.3u w=60u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5370 0 0 {name=l259 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 380 5400 0 1 {name=l260 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 420 5430 0 0 {name=l261 sig_type=std_logic lab=rs}
C {lab_pin.sym} 420 5400 0 0 {name=l262 sig_type=std_logic lab=vss}
T {threshold replica at the varactor length; its gate is the low tap} 340 5450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 5400 0 0 {name=RK w=1e-6 l=36.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 5370 0 0 {name=l263 sig_type=std_logic lab=rs}
C {lab_pin.sym} 800 5430 0 0 {name=l264 sig_type=std_logic lab=vss}
T {9.6 kOhm, 50 uA of V/R current puts the source at 0.48 V, so the two taps straddle a threshold over vmid} 740 5450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 5400 0 0 {name=RISO w=0.5e-6 l=1600e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 5370 0 0 {name=l265 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 1200 5430 0 0 {name=l266 sig_type=std_logic lab=vgbfl}
T {832 kOhm, with CD a pole at 40 kHz on the replica, mirror and RK noise} 1140 5450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 5400 0 0 {name=CD model=cap_cmim w=56.6e-6 l=56.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 5370 0 0 {name=l267 sig_type=std_logic lab=vgbfl}
C {lab_pin.sym} 1600 5430 0 0 {name=l268 sig_type=std_logic lab=vss}
T {4.8 pF low gate bias reservoir} 1540 5450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 5400 0 0 {name=MBY l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 5370 0 0 {name=l269 sig_type=std_logic lab=vgbfl}
C {lab_pin.sym} 1980 5400 0 1 {name=l270 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 2020 5430 0 0 {name=l271 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 2020 5400 0 0 {name=l272 sig_type=std_logic lab=vdd}
T {bypasses RISO while settle is high, so vgbfl follows the replica in under 0.2 us} 1940 5450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5700 0 0 {name=MSP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5670 0 0 {name=l273 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 5700 0 1 {name=l274 sig_type=std_logic lab=settle}
C {lab_pin.sym} 20 5730 0 0 {name=l275 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 20 5700 0 0 {name=l276 sig_type=std_logic lab=vdd}
T {settle inverter} -60 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5700 0 0 {name=MSN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5670 0 0 {name=l277 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 380 5700 0 1 {name=l278 sig_type=std_logic lab=settle}
C {lab_pin.sym} 420 5730 0 0 {name=l279 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 5700 0 0 {name=l280 sig_type=std_logic lab=vss}
T {settle inverter} 340 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 5700 0 0 {name=RT w=0.5e-6 l=380e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 5670 0 0 {name=l281 sig_type=std_logic lab=gfil}
C {lab_pin.sym} 800 5730 0 0 {name=l282 sig_type=std_logic lab=gate}
T {198 kOhm tail-gate filter resistor} 740 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5700 0 0 {name=MSET l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5670 0 0 {name=l283 sig_type=std_logic lab=gfil}
C {lab_pin.sym} 1180 5700 0 1 {name=l284 sig_type=std_logic lab=settle}
C {lab_pin.sym} 1220 5730 0 0 {name=l285 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 5700 0 0 {name=l286 sig_type=std_logic lab=vss}
T {closes across RT while settle is high, so the gates settle in under 0.6 us} 1140 5750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 6000 0 0 {name=Cw36 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 5970 0 0 {name=l287 sig_type=std_logic lab=gp}
C {lab_pin.sym} 0 6030 0 0 {name=l288 sig_type=std_logic lab=vss}
T {gp wire} -60 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 6000 0 0 {name=Cw37 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 5970 0 0 {name=l289 sig_type=std_logic lab=gn}
C {lab_pin.sym} 400 6030 0 0 {name=l290 sig_type=std_logic lab=vss}
T {gn wire} 340 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 6000 0 0 {name=Cw38 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 5970 0 0 {name=l291 sig_type=std_logic lab=vgbfl}
C {lab_pin.sym} 800 6030 0 0 {name=l292 sig_type=std_logic lab=vss}
T {vgbfl wire} 740 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 6000 0 0 {name=Cw39 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 5970 0 0 {name=l293 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 1200 6030 0 0 {name=l294 sig_type=std_logic lab=vss}
T {vgb wire} 1140 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 6000 0 0 {name=Cw40 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 5970 0 0 {name=l295 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1600 6030 0 0 {name=l296 sig_type=std_logic lab=vss}
T {rs wire} 1540 6050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 6300 0 0 {name=Cw41 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 6270 0 0 {name=l297 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 0 6330 0 0 {name=l298 sig_type=std_logic lab=vss}
T {rmid wire} -60 6350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 6300 0 0 {name=Cw42 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 6270 0 0 {name=l299 sig_type=std_logic lab=settle}
C {lab_pin.sym} 400 6330 0 0 {name=l300 sig_type=std_logic lab=vss}
T {settle wire} 340 6350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 6300 0 0 {name=Cw43 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 800 6270 0 0 {name=l301 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 800 6330 0 0 {name=l302 sig_type=std_logic lab=vss}
T {settleb wire} 740 6350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 6300 0 0 {name=Cw44 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 6270 0 0 {name=l303 sig_type=std_logic lab=gfil}
C {lab_pin.sym} 1200 6330 0 0 {name=l304 sig_type=std_logic lab=vss}
T {gfil wire} 1140 6350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6600 0 0 {name=MV1H l=0.3u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {lab_pin.sym} 20 6570 0 0 {name=l100001 sig_type=std_logic lab=vvar}
C {lab_pin.sym} -20 6600 0 1 {name=l100002 sig_type=std_logic lab=gph}
C {lab_pin.sym} 20 6630 0 0 {name=l100003 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 20 6600 0 0 {name=l100004 sig_type=std_logic lab=vss}
T {high half, biased 0.12 V over the replica, so the two halves' slopes add to a flatter Kvco} -60 6650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 6600 0 0 {name=MV2H l=0.3u w=18u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=1"}
C {lab_pin.sym} 420 6570 0 0 {name=l100005 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 380 6600 0 1 {name=l100006 sig_type=std_logic lab=gnh}
C {lab_pin.sym} 420 6630 0 0 {name=l100007 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 420 6600 0 0 {name=l100008 sig_type=std_logic lab=vss}
T {high half} 340 6650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 6600 0 0 {name=CCPH model=cap_cmim w=12.7e-6 l=12.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 6570 0 0 {name=l100009 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 6630 0 0 {name=l100010 sig_type=std_logic lab=gph}
T {coupling cap} 740 6650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 6600 0 0 {name=CCNH model=cap_cmim w=12.7e-6 l=12.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 6570 0 0 {name=l100011 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1200 6630 0 0 {name=l100012 sig_type=std_logic lab=gnh}
T {coupling cap} 1140 6650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 6600 0 0 {name=RBPH w=0.5e-6 l=7e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 6570 0 0 {name=l100013 sig_type=std_logic lab=gph}
C {lab_pin.sym} 1600 6630 0 0 {name=l100014 sig_type=std_logic lab=vgbfh}
T {4 kOhm high gate bias} 1540 6650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 6600 0 0 {name=RBNH w=0.5e-6 l=7e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 6570 0 0 {name=l100015 sig_type=std_logic lab=gnh}
C {lab_pin.sym} 2000 6630 0 0 {name=l100016 sig_type=std_logic lab=vgbfh}
T {4 kOhm high gate bias} 1940 6650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 6900 0 0 {name=RA w=1e-6 l=18.4e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 6870 0 0 {name=l100017 sig_type=std_logic lab=vgbh}
C {lab_pin.sym} 0 6930 0 0 {name=l100018 sig_type=std_logic lab=vgb}
T {4.8 kOhm, 50 uA sets the 0.24 V between the taps over the resistor spread} -60 6950 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 6900 0 0 {name=RISOH w=0.5e-6 l=1600e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 400 6870 0 0 {name=l100019 sig_type=std_logic lab=vgbh}
C {lab_pin.sym} 400 6930 0 0 {name=l100020 sig_type=std_logic lab=vgbfh}
T {832 kOhm, 40 kHz with CDH} 340 6950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 6900 0 0 {name=CDH model=cap_cmim w=56.6e-6 l=56.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 6870 0 0 {name=l100021 sig_type=std_logic lab=vgbfh}
C {lab_pin.sym} 800 6930 0 0 {name=l100022 sig_type=std_logic lab=vss}
T {4.8 pF high gate bias reservoir} 740 6950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 6900 0 0 {name=MBYH l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 6870 0 0 {name=l100023 sig_type=std_logic lab=vgbfh}
C {lab_pin.sym} 1180 6900 0 1 {name=l100024 sig_type=std_logic lab=settleb}
C {lab_pin.sym} 1220 6930 0 0 {name=l100025 sig_type=std_logic lab=vgbh}
C {lab_pin.sym} 1220 6900 0 0 {name=l100026 sig_type=std_logic lab=vdd}
T {bypasses RISOH while settle is high} 1140 6950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 6900 0 0 {name=Cw45 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 6870 0 0 {name=l100027 sig_type=std_logic lab=gph}
C {lab_pin.sym} 1600 6930 0 0 {name=l100028 sig_type=std_logic lab=vss}
T {gph wire} 1540 6950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 6900 0 0 {name=Cw46 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 6870 0 0 {name=l100029 sig_type=std_logic lab=gnh}
C {lab_pin.sym} 2000 6930 0 0 {name=l100030 sig_type=std_logic lab=vss}
T {gnh wire} 1940 6950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 7200 0 0 {name=Cw47 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 7170 0 0 {name=l100031 sig_type=std_logic lab=vgbfh}
C {lab_pin.sym} 0 7230 0 0 {name=l100032 sig_type=std_logic lab=vss}
T {vgbfh wire} -60 7250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 7200 0 0 {name=Cw48 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 7170 0 0 {name=l100033 sig_type=std_logic lab=vgbh}
C {lab_pin.sym} 400 7230 0 0 {name=l100034 sig_type=std_logic lab=vss}
T {vgbh wire} 340 7250 0 0 0.2 0.2 {}
