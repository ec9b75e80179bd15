v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp.sch: cascoded charge pump with replica-held steering} 0 -260 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 40 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 80 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 120 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {ipin.sym} -400 200 0 0 {name=p6 lab=preset}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vmid}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vctrl}
C {iopin.sym} -400 320 0 0 {name=p9 lab=ibias}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB l=1u w=3.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ibias diode, 25 uA, L 1 um} 100 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNR1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=xr}
C {lab_pin.sym} 440 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {1x copy of the sink for the PMOS reference} 520 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNR2 l=0.7u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 860 30 0 1 {name=l10 sig_type=std_logic lab=xr}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {cascode of the copy, gate at vmid} 940 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MPB1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 30 0 1 {name=l14 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1240 0 0 0 {name=l15 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {PMOS reference, 16 um: low saturation voltage} 1360 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MPB2 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1700 30 0 1 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {cascode, gate at vmid, long L for a higher threshold} 1780 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNS l=1u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2120 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {10x of MNR1, 4 um fingers as the reference} 2200 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNC l=0.7u w=240u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=sink}
C {lab_pin.sym} 20 290 0 1 {name=l26 sig_type=std_logic lab=xn}
C {lab_pin.sym} -20 260 0 0 {name=l27 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {10x of MNR2} 100 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MPS l=1u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 290 0 1 {name=l30 sig_type=std_logic lab=xp}
C {lab_pin.sym} 400 260 0 0 {name=l31 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 440 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {10x of MPB1} 520 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MPC l=1u w=320u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l33 sig_type=std_logic lab=xp}
C {lab_pin.sym} 860 290 0 1 {name=l34 sig_type=std_logic lab=source}
C {lab_pin.sym} 820 260 0 0 {name=l35 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 860 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {10x of MPB2} 940 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MPSW l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l37 sig_type=std_logic lab=source}
C {lab_pin.sym} 1280 290 0 1 {name=l38 sig_type=std_logic lab=xu}
C {lab_pin.sym} 1240 260 0 0 {name=l39 sig_type=std_logic lab=gpsw}
C {lab_pin.sym} 1280 260 0 1 {name=l40 sig_type=std_logic lab=source}
T {24 um: 45 mV drop at the top of the window} 1360 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MPEN l=0.13u w=32u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l41 sig_type=std_logic lab=xu}
C {lab_pin.sym} 1700 290 0 1 {name=l42 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1660 260 0 0 {name=l43 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1700 260 0 1 {name=l44 sig_type=std_logic lab=source}
T {32 um in 6 fingers: drain area on vctrl sets the leakage} 1780 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MPD l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l45 sig_type=std_logic lab=source}
C {lab_pin.sym} 2120 290 0 1 {name=l46 sig_type=std_logic lab=vxp}
C {lab_pin.sym} 2080 260 0 0 {name=l47 sig_type=std_logic lab=gpd}
C {lab_pin.sym} 2120 260 0 1 {name=l48 sig_type=std_logic lab=source}
T {same as MPSW so the source node does not move} 2200 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPDE l=0.13u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 sig_type=std_logic lab=source}
C {lab_pin.sym} 20 550 0 1 {name=l50 sig_type=std_logic lab=vx}
C {lab_pin.sym} -20 520 0 0 {name=l51 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=source}
T {same as MPD} 100 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MNSW l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l53 sig_type=std_logic lab=xd}
C {lab_pin.sym} 440 550 0 1 {name=l54 sig_type=std_logic lab=sink}
C {lab_pin.sym} 400 520 0 0 {name=l55 sig_type=std_logic lab=dn}
C {lab_pin.sym} 440 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {12 um: drop at the bottom of the window} 520 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MNEN l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l57 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 860 550 0 1 {name=l58 sig_type=std_logic lab=xd}
C {lab_pin.sym} 820 520 0 0 {name=l59 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 520 0 1 {name=l60 sig_type=std_logic lab=vss}
T {60 um, static gate} 940 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MND l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l61 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1280 550 0 1 {name=l62 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1240 520 0 0 {name=l63 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1280 520 0 1 {name=l64 sig_type=std_logic lab=vss}
T {same as MNSW} 1360 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=MNDE l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l65 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1700 550 0 1 {name=l66 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1660 520 0 0 {name=l67 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1700 520 0 1 {name=l68 sig_type=std_logic lab=vss}
T {same as MND} 1780 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MNI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l69 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 550 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 520 0 0 {name=l71 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 520 0 1 {name=l72 sig_type=std_logic lab=vss}
T {enable inverter, 1 um against the resistor load} 2200 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=RENB w=0.5e-6 l=190e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 810 0 1 {name=l74 sig_type=std_logic lab=enb}
T {about 100 kohm keeps the inverter current near 12 uA} 100 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=MA1 l=1u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l75 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 440 810 0 1 {name=l76 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 780 0 0 {name=l77 sig_type=std_logic lab=vin}
C {lab_pin.sym} 440 780 0 1 {name=l78 sig_type=std_logic lab=vss}
T {pair 24/1 um: gain and matched drain voltages} 520 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MA2 l=1u w=24u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l79 sig_type=std_logic lab=vx}
C {lab_pin.sym} 860 810 0 1 {name=l80 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 780 0 0 {name=l81 sig_type=std_logic lab=vx}
C {lab_pin.sym} 860 780 0 1 {name=l82 sig_type=std_logic lab=vss}
T {pair, follower side} 940 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=MA3 l=1u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 810 0 1 {name=l84 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1240 780 0 0 {name=l85 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1280 780 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {load 24/1 um: diode near vmid} 1360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=MA4 l=1u w=24u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 810 0 1 {name=l88 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1660 780 0 0 {name=l89 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1700 780 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {load, output side} 1780 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=MA5 l=1u w=32u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l91 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2120 810 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 780 0 0 {name=l93 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 780 0 1 {name=l94 sig_type=std_logic lab=vss}
T {tail about 210 uA: slews C1 for the preset} 2200 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=CVX model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 1 {name=l95 sig_type=std_logic lab=vx}
C {lab_pin.sym} 0 1070 0 1 {name=l96 sig_type=std_logic lab=vss}
T {steering node hold, 0.6 pF} 100 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1040 0 0 {name=RIN w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1010 0 1 {name=l97 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 420 1070 0 1 {name=l98 sig_type=std_logic lab=vin}
T {about 100 kohm isolates the amplifier input from vctrl} 520 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=MPI l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l99 sig_type=std_logic lab=vin}
C {lab_pin.sym} 860 1070 0 1 {name=l100 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 820 1040 0 0 {name=l101 sig_type=std_logic lab=preset}
C {lab_pin.sym} 860 1040 0 1 {name=l102 sig_type=std_logic lab=vss}
T {4 um: vmid wins over RIN in preset} 940 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=MPO l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l103 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1280 1070 0 1 {name=l104 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1240 1040 0 0 {name=l105 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1280 1040 0 1 {name=l106 sig_type=std_logic lab=vss}
T {10 um: low drop while the amplifier drives the filter} 1360 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1040 0 0 {name=Cw_ibias model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 1010 0 1 {name=l107 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1680 1070 0 1 {name=l108 sig_type=std_logic lab=vss}
T {wire estimate} 1780 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1040 0 0 {name=Cw_pbias model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 1010 0 1 {name=l109 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2100 1070 0 1 {name=l110 sig_type=std_logic lab=vss}
T {wire estimate} 2200 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=Cw_xr model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l111 sig_type=std_logic lab=xr}
C {lab_pin.sym} 0 1330 0 1 {name=l112 sig_type=std_logic lab=vss}
T {wire estimate} 100 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1300 0 0 {name=Cw_xb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l113 sig_type=std_logic lab=xb}
C {lab_pin.sym} 420 1330 0 1 {name=l114 sig_type=std_logic lab=vss}
T {wire estimate} 520 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1300 0 0 {name=Cw_xn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 1270 0 1 {name=l115 sig_type=std_logic lab=xn}
C {lab_pin.sym} 840 1330 0 1 {name=l116 sig_type=std_logic lab=vss}
T {wire estimate} 940 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1300 0 0 {name=Cw_xp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 1270 0 1 {name=l117 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1260 1330 0 1 {name=l118 sig_type=std_logic lab=vss}
T {wire estimate} 1360 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1300 0 0 {name=Cw_sink model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 1270 0 1 {name=l119 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1680 1330 0 1 {name=l120 sig_type=std_logic lab=vss}
T {wire estimate} 1780 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1300 0 0 {name=Cw_source model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 1270 0 1 {name=l121 sig_type=std_logic lab=source}
C {lab_pin.sym} 2100 1330 0 1 {name=l122 sig_type=std_logic lab=vss}
T {wire estimate} 2200 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=Cw_xu model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1530 0 1 {name=l123 sig_type=std_logic lab=xu}
C {lab_pin.sym} 0 1590 0 1 {name=l124 sig_type=std_logic lab=vss}
T {wire estimate} 100 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1560 0 0 {name=Cw_xd model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l125 sig_type=std_logic lab=xd}
C {lab_pin.sym} 420 1590 0 1 {name=l126 sig_type=std_logic lab=vss}
T {wire estimate} 520 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1560 0 0 {name=Cw_vx model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 1530 0 1 {name=l127 sig_type=std_logic lab=vx}
C {lab_pin.sym} 840 1590 0 1 {name=l128 sig_type=std_logic lab=vss}
T {wire estimate} 940 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1560 0 0 {name=Cw_enb model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 1530 0 1 {name=l129 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1260 1590 0 1 {name=l130 sig_type=std_logic lab=vss}
T {wire estimate} 1360 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1560 0 0 {name=Cw_mirror model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 1530 0 1 {name=l131 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1680 1590 0 1 {name=l132 sig_type=std_logic lab=vss}
T {wire estimate} 1780 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1560 0 0 {name=Cw_tail model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1530 0 1 {name=l133 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2100 1590 0 1 {name=l134 sig_type=std_logic lab=vss}
T {wire estimate} 2200 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=Cw_vin model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1790 0 1 {name=l135 sig_type=std_logic lab=vin}
C {lab_pin.sym} 0 1850 0 1 {name=l136 sig_type=std_logic lab=vss}
T {wire estimate} 100 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 1820 0 0 {name=Cw_vctrl model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 1790 0 1 {name=l137 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 420 1850 0 1 {name=l138 sig_type=std_logic lab=vss}
T {wire estimate} 520 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1820 0 0 {name=Cw_up model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 1790 0 1 {name=l139 sig_type=std_logic lab=up}
C {lab_pin.sym} 840 1850 0 1 {name=l140 sig_type=std_logic lab=vss}
T {wire estimate} 940 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 1820 0 0 {name=Cw_upb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1260 1790 0 1 {name=l141 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1260 1850 0 1 {name=l142 sig_type=std_logic lab=vss}
T {wire estimate} 1360 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1820 0 0 {name=Cw_dn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1680 1790 0 1 {name=l143 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1680 1850 0 1 {name=l144 sig_type=std_logic lab=vss}
T {wire estimate} 1780 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 1820 0 0 {name=Cw_dnb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 1790 0 1 {name=l145 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2100 1850 0 1 {name=l146 sig_type=std_logic lab=vss}
T {wire estimate} 2200 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPDS l=0.13u w=32u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=lMPDSd sig_type=std_logic lab=vxp}
C {lab_pin.sym} 20 2130 0 1 {name=lMPDSs sig_type=std_logic lab=vx}
C {lab_pin.sym} -20 2100 0 0 {name=lMPDSg sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 2100 0 1 {name=lMPDSb sig_type=std_logic lab=source}
T {copy of MPEN, so both paths from the source node drop alike} 100 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2100 0 0 {name=MPIS l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2070 0 1 {name=lMPISd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 2130 0 1 {name=lMPISs sig_type=std_logic lab=gpsw}
C {lab_pin.sym} 400 2100 0 0 {name=lMPISg sig_type=std_logic lab=up}
C {lab_pin.sym} 440 2100 0 1 {name=lMPISb sig_type=std_logic lab=vdd}
T {full-swing gate for MPSW; upb alone sits 0.2 V high in a short pulse} 520 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2100 0 0 {name=MNIS l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2070 0 1 {name=lMNISd sig_type=std_logic lab=gpsw}
C {lab_pin.sym} 860 2130 0 1 {name=lMNISs sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2100 0 0 {name=lMNISg sig_type=std_logic lab=up}
C {lab_pin.sym} 860 2100 0 1 {name=lMNISb sig_type=std_logic lab=vss}
T {pull-down of the MPSW gate driver} 940 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2100 0 0 {name=MPID l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2070 0 1 {name=lMPIDd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2130 0 1 {name=lMPIDs sig_type=std_logic lab=gpd}
C {lab_pin.sym} 1240 2100 0 0 {name=lMPIDg sig_type=std_logic lab=upb}
C {lab_pin.sym} 1280 2100 0 1 {name=lMPIDb sig_type=std_logic lab=vdd}
T {same driver for MPD, so both gates swing alike} 1360 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2100 0 0 {name=MNID l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2070 0 1 {name=lMNIDd sig_type=std_logic lab=gpd}
C {lab_pin.sym} 1700 2130 0 1 {name=lMNIDs sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 2100 0 0 {name=lMNIDg sig_type=std_logic lab=upb}
C {lab_pin.sym} 1700 2100 0 1 {name=lMNIDb sig_type=std_logic lab=vss}
T {pull-down of the MPD gate driver} 1780 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 2360 0 0 {name=Cw_gpsw model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 2330 0 1 {name=lwgpswa sig_type=std_logic lab=gpsw}
C {lab_pin.sym} 2100 2390 0 1 {name=lwgpswb sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2360 0 0 {name=Cw_gpd model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2330 0 1 {name=lwgpda sig_type=std_logic lab=gpd}
C {lab_pin.sym} 0 2390 0 1 {name=lwgpdb sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 2360 0 0 {name=Cw_vxp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 2330 0 1 {name=lwvxpa sig_type=std_logic lab=vxp}
C {lab_pin.sym} 420 2390 0 1 {name=lwvxpb sig_type=std_logic lab=vss}
