v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: V/R reference currents and vdd-referred levels} 0 -300 0 0 0.5 0.5 {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=vbg}
C {ipin.sym} -600 40 0 0 {name=p2 lab=icp[2]}
C {ipin.sym} -600 80 0 0 {name=p3 lab=icp[1]}
C {ipin.sym} -600 120 0 0 {name=p4 lab=icp[0]}
C {ipin.sym} -600 160 0 0 {name=p5 lab=amp[3]}
C {ipin.sym} -600 200 0 0 {name=p6 lab=amp[2]}
C {ipin.sym} -600 240 0 0 {name=p7 lab=amp[1]}
C {ipin.sym} -600 280 0 0 {name=p8 lab=amp[0]}
C {opin.sym} -600 320 0 0 {name=p9 lab=ibias_cp}
C {opin.sym} -600 360 0 0 {name=p10 lab=ibias_vco}
C {opin.sym} -600 400 0 0 {name=p11 lab=ibias_cml}
C {opin.sym} -600 440 0 0 {name=p12 lab=vmid}
C {opin.sym} -600 480 0 0 {name=p13 lab=vlo}
C {opin.sym} -600 520 0 0 {name=p14 lab=vhi}
C {opin.sym} -600 560 0 0 {name=p15 lab=vamp}
C {iopin.sym} -600 600 0 0 {name=p16 lab=vdd}
C {iopin.sym} -600 640 0 0 {name=p17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input pair at the 0.6 V common mode of vbg} -60 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l5 sig_type=std_logic lab=ld}
C {lab_pin.sym} 300 0 0 1 {name=l6 sig_type=std_logic lab=f}
C {lab_pin.sym} 340 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {f on the diode side closes the loop negatively} 260 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M3 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l10 sig_type=std_logic lab=ld}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=ld}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {mirror load} 580 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M4 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 0 0 1 {name=l14 sig_type=std_logic lab=ld}
C {lab_pin.sym} 980 30 0 0 {name=l15 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {mirror load, output pg} 900 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=RT w=0.5e-6 l=116.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -30 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 30 0 0 {name=l18 sig_type=std_logic lab=vss}
T {tail resistor, about 5 uA, needs no start-up} 1220 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M5 l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 1 {name=l20 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1620 30 0 0 {name=l21 sig_type=std_logic lab=f}
C {lab_pin.sym} 1620 0 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {master, 8 units of 1.5625 uA (unit finger 2u/2u); the 679 um2 of PMOS gate on pg set the dominant pole} 1540 50 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1920 0 0 0 {name=RREF w=1e-6 l=185.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=l23 sig_type=std_logic lab=f}
C {lab_pin.sym} 1920 30 0 0 {name=l24 sig_type=std_logic lab=vss}
T {48 kOhm carries vbg, so I*R of every copy tracks the rppd spread} 1860 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=M6 l=2u w=128u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 0 0 1 {name=l26 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2260 30 0 0 {name=l27 sig_type=std_logic lab=ibias_vco}
C {lab_pin.sym} 2260 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {64 units, 100 uA} 2180 50 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M7 l=2u w=128u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 260 0 1 {name=l30 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 290 0 0 {name=l31 sig_type=std_logic lab=ibias_cml}
C {lab_pin.sym} 20 260 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {64 units, 100 uA} -60 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=M8 l=2u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 260 0 1 {name=l34 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 290 0 0 {name=l35 sig_type=std_logic lab=ibias_cp}
C {lab_pin.sym} 340 260 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {16 units, 25 uA base of the pump reference} 260 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=M9 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 260 0 1 {name=l38 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 290 0 0 {name=l39 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 660 260 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {1 unit, 1.5625 uA trim step} 580 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 260 0 0 {name=M10 l=2u w=4.9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 260 0 1 {name=l42 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 290 0 0 {name=l43 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 980 260 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {2.45 units, puts code 2 (typical) at 18.45 units} 900 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=M11 l=2u w=18.2u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 260 0 1 {name=l46 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1300 290 0 0 {name=l47 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1300 260 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {9.1 units: code 7 (slow) at 28.55 units, large because the pump's current compresses above 250 uA at slow} 1220 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l49 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1580 260 0 1 {name=l50 sig_type=std_logic lab=icp[0]}
C {lab_pin.sym} 1620 290 0 0 {name=l51 sig_type=std_logic lab=ibias_cp}
C {lab_pin.sym} 1620 260 0 0 {name=l52 sig_type=std_logic lab=vss}
T {switch sits at the consumer diode voltage, so vdd on its gate turns it fully on} 1540 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 260 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 0 {name=l53 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1900 260 0 1 {name=l54 sig_type=std_logic lab=icp[1]}
C {lab_pin.sym} 1940 290 0 0 {name=l55 sig_type=std_logic lab=ibias_cp}
C {lab_pin.sym} 1940 260 0 0 {name=l56 sig_type=std_logic lab=vss}
T {trim switch} 1860 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 260 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 230 0 0 {name=l57 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2220 260 0 1 {name=l58 sig_type=std_logic lab=icp[2]}
C {lab_pin.sym} 2260 290 0 0 {name=l59 sig_type=std_logic lab=ibias_cp}
C {lab_pin.sym} 2260 260 0 0 {name=l60 sig_type=std_logic lab=vss}
T {trim switch} 2180 310 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=M15 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 520 0 1 {name=l62 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 550 0 0 {name=l63 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 520 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {4 units, 6.25 uA into the sink diode} -60 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=M16 l=8u w=3u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l65 sig_type=std_logic lab=nb}
C {lab_pin.sym} 300 520 0 1 {name=l66 sig_type=std_logic lab=nb}
C {lab_pin.sym} 340 550 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 520 0 0 {name=l68 sig_type=std_logic lab=vss}
T {long sink diode in moderate inversion, because the copies see 0.35 to 0.9 V of drain} 260 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=M17 l=2u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 520 0 1 {name=l70 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 550 0 0 {name=l71 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 660 520 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {4 units, 6.25 uA into the window string, so its levels are vbg times rppd ratios; 0.4 V of headroom at 1.14 V} 580 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=M18 l=8u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 0 {name=l73 sig_type=std_logic lab=vamp}
C {lab_pin.sym} 940 520 0 1 {name=l74 sig_type=std_logic lab=nb}
C {lab_pin.sym} 980 550 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 520 0 0 {name=l76 sig_type=std_logic lab=vss}
T {amplitude string sink, 1.35 uA: at code 8 vamp sits about 0.12 V above the detector's rest level} 900 570 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1280 520 0 0 {name=RA w=1e-6 l=103.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 490 0 0 {name=l77 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 1280 550 0 0 {name=l78 sig_type=std_logic lab=vmid}
T {vhi = vmid + 0.165 V} 1220 570 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1600 520 0 0 {name=RB w=1e-6 l=103.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 490 0 0 {name=l79 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1600 550 0 0 {name=l80 sig_type=std_logic lab=vlo}
T {vlo = vmid - 0.165 V} 1540 570 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1920 520 0 0 {name=RC w=1e-6 l=256.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1920 490 0 0 {name=l81 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1920 550 0 0 {name=l82 sig_type=std_logic lab=vss}
T {vlo = 0.41 V, vmid = 0.575 V at the centre of the pump's 0.35 to 0.80 V window} 1860 570 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 2240 520 0 0 {name=RM w=1e-6 l=503e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 490 0 0 {name=l83 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2240 550 0 0 {name=l84 sig_type=std_logic lab=vamp}
T {130 kOhm from the detector replica, so a code step stays 30 mV} 2180 570 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=M19 l=2u w=0.27u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 780 0 1 {name=l86 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 810 0 0 {name=l87 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 20 780 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {1 step, about 0.25 uA; 30 mV step, width set in simulation} -60 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=M20 l=2u w=0.58u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 780 0 1 {name=l90 sig_type=std_logic lab=pg}
C {lab_pin.sym} 340 810 0 0 {name=l91 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 340 780 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {2 steps, about 0.5 uA} 260 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=M21 l=2u w=1.24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 750 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 780 0 1 {name=l94 sig_type=std_logic lab=pg}
C {lab_pin.sym} 660 810 0 0 {name=l95 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 660 780 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {4 steps} 580 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 780 0 0 {name=M22 l=2u w=2.48u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 780 0 1 {name=l98 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 810 0 0 {name=l99 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 980 780 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {8 steps, about 4 uA} 900 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 780 0 0 {name=M23 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 750 0 0 {name=l101 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1260 780 0 1 {name=l102 sig_type=std_logic lab=amp[2]}
C {lab_pin.sym} 1300 810 0 0 {name=l103 sig_type=std_logic lab=vamp}
C {lab_pin.sym} 1300 780 0 0 {name=l104 sig_type=std_logic lab=vss}
T {wide because its source sits at vamp, up to 0.9 V with body effect, and it must pass 2 uA at 0.35 V of gate drive} 1220 830 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=M24 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l105 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1580 780 0 1 {name=l106 sig_type=std_logic lab=amp[3]}
C {lab_pin.sym} 1620 810 0 0 {name=l107 sig_type=std_logic lab=vamp}
C {lab_pin.sym} 1620 780 0 0 {name=l108 sig_type=std_logic lab=vss}
T {as M23, for 4 uA} 1540 830 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1920 780 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1920 750 0 0 {name=l109 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1920 810 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 780 0 0 {name=Cw2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2240 750 0 0 {name=l111 sig_type=std_logic lab=f}
C {lab_pin.sym} 2240 810 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1040 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l113 sig_type=std_logic lab=tail}
C {lab_pin.sym} 0 1070 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1040 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 320 1010 0 0 {name=l115 sig_type=std_logic lab=ld}
C {lab_pin.sym} 320 1070 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1040 0 0 {name=Cw5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 1010 0 0 {name=l117 sig_type=std_logic lab=nb}
C {lab_pin.sym} 640 1070 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1040 0 0 {name=Cw6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 960 1010 0 0 {name=l119 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 960 1070 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1040 0 0 {name=Cw7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l121 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1280 1070 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1040 0 0 {name=Cw8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 1010 0 0 {name=l123 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1600 1070 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 1040 0 0 {name=Cw9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1920 1010 0 0 {name=l125 sig_type=std_logic lab=ibias_cp}
C {lab_pin.sym} 1920 1070 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 1040 0 0 {name=Cw10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2240 1010 0 0 {name=l127 sig_type=std_logic lab=ibias_vco}
C {lab_pin.sym} 2240 1070 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=Cw11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l129 sig_type=std_logic lab=ibias_cml}
C {lab_pin.sym} 0 1330 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1300 0 0 {name=Cw12 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l131 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 320 1330 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1300 0 0 {name=Cw13 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 1270 0 0 {name=l133 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 640 1330 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1300 0 0 {name=Cw14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 1270 0 0 {name=l135 sig_type=std_logic lab=vhi}
C {lab_pin.sym} 960 1330 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1300 0 0 {name=Cw15 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l137 sig_type=std_logic lab=vamp}
C {lab_pin.sym} 1280 1330 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1300 0 0 {name=Cw16 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 1270 0 0 {name=l139 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1600 1330 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 1300 0 0 {name=Cw17 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1920 1270 0 0 {name=l141 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1920 1330 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1560 0 0 {name=M25 l=0.13u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1530 0 0 {name=l143 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 2220 1560 0 1 {name=l144 sig_type=std_logic lab=amp[0]}
C {lab_pin.sym} 2260 1590 0 0 {name=l145 sig_type=std_logic lab=vamp}
C {lab_pin.sym} 2260 1560 0 0 {name=l146 sig_type=std_logic lab=vss}
T {as M23, for the 0.25 uA leg} 2180 1610 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=M26 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l147 sig_type=std_logic lab=leg1}
C {lab_pin.sym} -20 1820 0 1 {name=l148 sig_type=std_logic lab=amp[1]}
C {lab_pin.sym} 20 1850 0 0 {name=l149 sig_type=std_logic lab=vamp}
C {lab_pin.sym} 20 1820 0 0 {name=l150 sig_type=std_logic lab=vss}
T {as M23, for the 0.5 uA leg} -60 1870 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 320 1820 0 0 {name=Cw18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=l151 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 320 1850 0 0 {name=l152 sig_type=std_logic lab=vss}
T {leg0 wire} 260 1870 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 640 1820 0 0 {name=Cw19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 640 1790 0 0 {name=l153 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 640 1850 0 0 {name=l154 sig_type=std_logic lab=vss}
T {leg1 wire} 580 1870 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=M27 l=1.5u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2080 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2110 0 0 {name=l157 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 20 2080 0 0 {name=l158 sig_type=std_logic lab=vss}
T {follower like peak_det's on the same bias, so vamp follows the detector's rest level; 0.9 um wide so that slow still trims to the most swing} -60 2130 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 320 2080 0 0 {name=RR w=0.5e-6 l=120e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 2050 0 0 {name=l159 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 320 2110 0 0 {name=l160 sig_type=std_logic lab=vss}
T {62 kOhm, the detector's bias per follower} 260 2130 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 640 2080 0 0 {name=Cw20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 2050 0 0 {name=l161 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 640 2110 0 0 {name=l162 sig_type=std_logic lab=vss}
T {vrep wire} 580 2130 0 0 0.18 0.18 {}
