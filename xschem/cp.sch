v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp.sch: cascoded charge pump with replica bias} 0 -260 0 0 0.5 0.5 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNB l=1u w=7.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {ibias diode 7.1 um: trimmed for 250 uA at the sink's own Vds} 100 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MNS l=1u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=xn}
C {lab_pin.sym} 440 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {sink 80/1 um in 20 fingers: 250 uA} 520 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MNE l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=xe}
C {lab_pin.sym} 860 30 0 1 {name=l10 sig_type=std_logic lab=xn}
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {on unless preset: the sink runs while en is low, steered into vx} 940 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNC l=1u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1280 30 0 1 {name=l14 sig_type=std_logic lab=xe}
C {lab_pin.sym} 1240 0 0 0 {name=l15 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {cascode at vmid, L 1 um for its low threshold: 0.24 V left on MNS} 1360 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNSW l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1700 30 0 1 {name=l18 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1660 0 0 0 {name=l19 sig_type=std_logic lab=dn_main}
C {lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {dn switch 6 um in 4 fingers: about 5 fC channel charge, cancelled by MND} 1780 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MND l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=vx}
C {lab_pin.sym} 2120 30 0 1 {name=l22 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 2080 0 0 0 {name=l23 sig_type=std_logic lab=dn_steer}
C {lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {steering twin of MNSW} 2200 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPS l=0.5u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=xps}
C {lab_pin.sym} 20 290 0 1 {name=l26 sig_type=std_logic lab=xp}
C {lab_pin.sym} -20 260 0 0 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {source W/L 320: pbias stays above the amplifier floor at 0.80 V, slow} 100 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MPC l=0.25u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l29 sig_type=std_logic lab=xp}
C {lab_pin.sym} 440 290 0 1 {name=l30 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 400 260 0 0 {name=l31 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 440 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {cascode at vmid, W/L 640 at L 0.25 um: 0.1 V left on MPS at slow} 520 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MPSW l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l33 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 860 290 0 1 {name=l34 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 820 260 0 0 {name=l35 sig_type=std_logic lab=up_main}
C {lab_pin.sym} 860 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {up switch 12 um in 4 fingers: about 7 fC channel charge, cancelled by MPD} 940 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=MPD l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l37 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 1280 290 0 1 {name=l38 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1240 260 0 0 {name=l39 sig_type=std_logic lab=up_steer}
C {lab_pin.sym} 1280 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {steering twin of MPSW} 1360 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MPSR l=0.5u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l41 sig_type=std_logic lab=rxps}
C {lab_pin.sym} 1700 290 0 1 {name=l42 sig_type=std_logic lab=rxp}
C {lab_pin.sym} 1660 260 0 0 {name=l43 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1700 260 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {replica source, 1/4 of MPS} 1780 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MPCR l=0.25u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l45 sig_type=std_logic lab=rxp}
C {lab_pin.sym} 2120 290 0 1 {name=l46 sig_type=std_logic lab=rsp}
C {lab_pin.sym} 2080 260 0 0 {name=l47 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 2120 260 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {replica cascode, 1/4 of MPC} 2200 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPWR l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 sig_type=std_logic lab=rsp}
C {lab_pin.sym} 20 550 0 1 {name=l50 sig_type=std_logic lab=rmid}
C {lab_pin.sym} -20 520 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {switch replica, always on, one finger of MPSW} 100 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=MNWR l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l53 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 440 550 0 1 {name=l54 sig_type=std_logic lab=rsn}
C {lab_pin.sym} 400 520 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {switch replica, always on, one finger of MNSW} 520 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MNCR l=1u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l57 sig_type=std_logic lab=rsn}
C {lab_pin.sym} 860 550 0 1 {name=l58 sig_type=std_logic lab=rxe}
C {lab_pin.sym} 820 520 0 0 {name=l59 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 860 520 0 1 {name=l60 sig_type=std_logic lab=vss}
T {replica cascode, 1/4 of MNC} 940 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=MNER l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l61 sig_type=std_logic lab=rxe}
C {lab_pin.sym} 1280 550 0 1 {name=l62 sig_type=std_logic lab=rxn}
C {lab_pin.sym} 1240 520 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 520 0 1 {name=l64 sig_type=std_logic lab=vss}
T {one finger of MNE, held on like it} 1360 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=MNSR l=1u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l65 sig_type=std_logic lab=rxn}
C {lab_pin.sym} 1700 550 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 520 0 0 {name=l67 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1700 520 0 1 {name=l68 sig_type=std_logic lab=vss}
T {replica sink, 1/4 of MNS: 62 uA} 1780 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=MRA1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l69 sig_type=std_logic lab=amir}
C {lab_pin.sym} 2120 550 0 1 {name=l70 sig_type=std_logic lab=atail}
C {lab_pin.sym} 2080 520 0 0 {name=l71 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 2120 520 0 1 {name=l72 sig_type=std_logic lab=vss}
T {replica amplifier pair, weak inversion for the 0.35 V input} 2200 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MRA2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 810 0 1 {name=l74 sig_type=std_logic lab=atail}
C {lab_pin.sym} -20 780 0 0 {name=l75 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 20 780 0 1 {name=l76 sig_type=std_logic lab=vss}
T {pair, vctrl side} 100 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=MRA3 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 810 0 1 {name=l78 sig_type=std_logic lab=amir}
C {lab_pin.sym} 400 780 0 0 {name=l79 sig_type=std_logic lab=amir}
C {lab_pin.sym} 440 780 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {mirror load} 520 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=MRA4 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 810 0 1 {name=l82 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 820 780 0 0 {name=l83 sig_type=std_logic lab=amir}
C {lab_pin.sym} 860 780 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {mirror load, output side} 940 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=MRA5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l85 sig_type=std_logic lab=atail}
C {lab_pin.sym} 1280 810 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 780 0 0 {name=l87 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1280 780 0 1 {name=l88 sig_type=std_logic lab=vss}
T {tail 4 uA: gm and CC set the unity gain near 4 MHz} 1360 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 780 0 0 {name=RZ w=0.5e-6 l=9.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 750 0 1 {name=l89 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1680 810 0 1 {name=l90 sig_type=std_logic lab=zc}
T {about 5 kohm, above 1/gm of MPSR: zero in the left half plane} 1780 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 780 0 0 {name=CC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 750 0 1 {name=l91 sig_type=std_logic lab=zc}
C {lab_pin.sym} 2100 810 0 1 {name=l92 sig_type=std_logic lab=rmid}
T {Miller capacitor, 1 pF: pbias and rmid are both high impedance} 2200 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=MA1 l=2u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l97 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 440 1070 0 1 {name=l98 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 1040 0 0 {name=l99 sig_type=std_logic lab=vin}
C {lab_pin.sym} 440 1040 0 1 {name=l100 sig_type=std_logic lab=vss}
T {follower pair 48/2 um: near threshold, so the tail works at 0.35 V} 520 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=MA2 l=2u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l101 sig_type=std_logic lab=vx}
C {lab_pin.sym} 860 1070 0 1 {name=l102 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 1040 0 0 {name=l103 sig_type=std_logic lab=vx}
C {lab_pin.sym} 860 1040 0 1 {name=l104 sig_type=std_logic lab=vss}
T {pair, follower side} 940 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1040 0 0 {name=MA3 l=2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1070 0 1 {name=l106 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1240 1040 0 0 {name=l107 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1280 1040 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {mirror load 48/2 um: Vsg near vdd - vmid, small offset} 1360 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1040 0 0 {name=MA4 l=2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1070 0 1 {name=l110 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1660 1040 0 0 {name=l111 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1700 1040 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {load, output side} 1780 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=MA5 l=1u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l113 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2120 1070 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 1040 0 0 {name=l115 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2120 1040 0 1 {name=l116 sig_type=std_logic lab=vss}
T {tail 180 uA: low output resistance for the preset} 2200 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=CVX model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 1 {name=l117 sig_type=std_logic lab=vx}
C {lab_pin.sym} 0 1330 0 1 {name=l118 sig_type=std_logic lab=vss}
T {steering node hold, 0.6 pF} 100 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1300 0 0 {name=RIN w=0.5e-6 l=200e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1270 0 1 {name=l119 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 420 1330 0 1 {name=l120 sig_type=std_logic lab=vin}
T {about 100 kohm isolates the follower input from vctrl} 520 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=MPI l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l121 sig_type=std_logic lab=vin}
C {lab_pin.sym} 860 1330 0 1 {name=l122 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 820 1300 0 0 {name=l123 sig_type=std_logic lab=preset}
C {lab_pin.sym} 860 1300 0 1 {name=l124 sig_type=std_logic lab=vss}
T {4 um: vmid wins over RIN in preset} 940 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=MPO l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 1 {name=l125 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1280 1330 0 1 {name=l126 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1240 1300 0 0 {name=l127 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1280 1300 0 1 {name=l128 sig_type=std_logic lab=vss}
T {20 um: low resistance while the follower drives the filter} 1360 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1300 0 0 {name=MPGA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1330 0 1 {name=l130 sig_type=std_logic lab=up_main}
C {lab_pin.sym} 1660 1300 0 0 {name=l131 sig_type=std_logic lab=up}
C {lab_pin.sym} 1700 1300 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {up stage, NAND with en to the main gate; pull-up 3 um for a sharp turn-off} 1780 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=MPGE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 1330 0 1 {name=l134 sig_type=std_logic lab=up_main}
C {lab_pin.sym} 2080 1300 0 0 {name=l135 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 1300 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {en low: main switch off, the leg steers to vx} 2200 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MNGA l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l137 sig_type=std_logic lab=up_main}
C {lab_pin.sym} 20 1590 0 1 {name=l138 sig_type=std_logic lab=upn}
C {lab_pin.sym} -20 1560 0 0 {name=l139 sig_type=std_logic lab=up}
C {lab_pin.sym} 20 1560 0 1 {name=l140 sig_type=std_logic lab=vss}
T {series pull-down 6 um: sharp main-gate edges keep the charge flat over vctrl} 100 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1560 0 0 {name=MNGE l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l141 sig_type=std_logic lab=upn}
C {lab_pin.sym} 440 1590 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1560 0 0 {name=l143 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 1560 0 1 {name=l144 sig_type=std_logic lab=vss}
T {series pull-down, en} 520 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1560 0 0 {name=MPGB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1590 0 1 {name=l146 sig_type=std_logic lab=up_steer}
C {lab_pin.sym} 820 1560 0 0 {name=l147 sig_type=std_logic lab=up_main}
C {lab_pin.sym} 860 1560 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {second inverter: the steering gate follows the main gate} 940 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1560 0 0 {name=MNGB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=l149 sig_type=std_logic lab=up_steer}
C {lab_pin.sym} 1280 1590 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1560 0 0 {name=l151 sig_type=std_logic lab=up_main}
C {lab_pin.sym} 1280 1560 0 1 {name=l152 sig_type=std_logic lab=vss}
T {second inverter, pull-down} 1360 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1560 0 0 {name=MPGC l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1590 0 1 {name=l154 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 1660 1560 0 0 {name=l155 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1700 1560 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {dn stage, NOR of dnb and enb to the main gate: one stage from the latch, like up_main} 1780 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1560 0 0 {name=MPGF l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 1 {name=l157 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 2120 1590 0 1 {name=l158 sig_type=std_logic lab=dn_main}
C {lab_pin.sym} 2080 1560 0 0 {name=l159 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 1560 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {series pull-up, 8 um each: a rise as sharp as the up NAND fall} 2200 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MNGC l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l161 sig_type=std_logic lab=dn_main}
C {lab_pin.sym} 20 1850 0 1 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1820 0 0 {name=l163 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 20 1820 0 1 {name=l164 sig_type=std_logic lab=vss}
T {pull-down 0.75 um: its fall trims the dn pulse to the up pulse, with the wide-pulse detector on upb and dnb} 100 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1820 0 0 {name=MNGF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=l165 sig_type=std_logic lab=dn_main}
C {lab_pin.sym} 440 1850 0 1 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 1820 0 0 {name=l167 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 1820 0 1 {name=l168 sig_type=std_logic lab=vss}
T {en low: main switch off, the leg steers to vx} 520 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1820 0 0 {name=MPGD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1790 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 1850 0 1 {name=l170 sig_type=std_logic lab=dn_steer}
C {lab_pin.sym} 820 1820 0 0 {name=l171 sig_type=std_logic lab=dn_main}
C {lab_pin.sym} 860 1820 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {second inverter: the steering gate follows the main gate} 940 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1820 0 0 {name=MNGD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 1 {name=l173 sig_type=std_logic lab=dn_steer}
C {lab_pin.sym} 1280 1850 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 1820 0 0 {name=l175 sig_type=std_logic lab=dn_main}
C {lab_pin.sym} 1280 1820 0 1 {name=l176 sig_type=std_logic lab=vss}
T {second inverter, pull-down} 1360 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 1820 0 0 {name=Cw_ibias model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 1790 0 1 {name=l177 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1680 1850 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1820 0 0 {name=Cw_pbias model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 1790 0 1 {name=l179 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2100 1850 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2080 0 0 {name=Cw_xn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2050 0 1 {name=l181 sig_type=std_logic lab=xn}
C {lab_pin.sym} 0 2110 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 2080 0 0 {name=Cw_xe model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 2050 0 1 {name=l183 sig_type=std_logic lab=xe}
C {lab_pin.sym} 420 2110 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2080 0 0 {name=Cw_sinkn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 2050 0 1 {name=l185 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 840 2110 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 2080 0 0 {name=Cw_xp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 2050 0 1 {name=l187 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1260 2110 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2080 0 0 {name=Cw_sourcep model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 2050 0 1 {name=l189 sig_type=std_logic lab=sourcep}
C {lab_pin.sym} 1680 2110 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2080 0 0 {name=Cw_vx model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 2050 0 1 {name=l191 sig_type=std_logic lab=vx}
C {lab_pin.sym} 2100 2110 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2340 0 0 {name=Cw_vctrl model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2310 0 1 {name=l193 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 2370 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 2340 0 0 {name=Cw_rxp model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 2310 0 1 {name=l195 sig_type=std_logic lab=rxp}
C {lab_pin.sym} 420 2370 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2340 0 0 {name=Cw_rsp model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 2310 0 1 {name=l197 sig_type=std_logic lab=rsp}
C {lab_pin.sym} 840 2370 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 2340 0 0 {name=Cw_rmid model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 2310 0 1 {name=l199 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 1260 2370 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2340 0 0 {name=Cw_rsn model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 2310 0 1 {name=l201 sig_type=std_logic lab=rsn}
C {lab_pin.sym} 1680 2370 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2340 0 0 {name=Cw_rxe model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 2310 0 1 {name=l203 sig_type=std_logic lab=rxe}
C {lab_pin.sym} 2100 2370 0 1 {name=l204 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2600 0 0 {name=Cw_rxn model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 2570 0 1 {name=l205 sig_type=std_logic lab=rxn}
C {lab_pin.sym} 0 2630 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 2600 0 0 {name=Cw_amir model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l207 sig_type=std_logic lab=amir}
C {lab_pin.sym} 420 2630 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2600 0 0 {name=Cw_atail model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 2570 0 1 {name=l209 sig_type=std_logic lab=atail}
C {lab_pin.sym} 840 2630 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 2600 0 0 {name=Cw_zc model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 2570 0 1 {name=l211 sig_type=std_logic lab=zc}
C {lab_pin.sym} 1260 2630 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2600 0 0 {name=Cw_mirror model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 2570 0 1 {name=l213 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1680 2630 0 1 {name=l214 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2600 0 0 {name=Cw_tail model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 2570 0 1 {name=l215 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2100 2630 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2860 0 0 {name=Cw_vin model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 2830 0 1 {name=l217 sig_type=std_logic lab=vin}
C {lab_pin.sym} 0 2890 0 1 {name=l218 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 2860 0 0 {name=Cw_up_main model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 2830 0 1 {name=l219 sig_type=std_logic lab=up_main}
C {lab_pin.sym} 420 2890 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2860 0 0 {name=Cw_up_steer model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 840 2830 0 1 {name=l221 sig_type=std_logic lab=up_steer}
C {lab_pin.sym} 840 2890 0 1 {name=l222 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 2860 0 0 {name=Cw_dn_main model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 2830 0 1 {name=l223 sig_type=std_logic lab=dn_main}
C {lab_pin.sym} 1260 2890 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2860 0 0 {name=Cw_dn_steer model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 2830 0 1 {name=l225 sig_type=std_logic lab=dn_steer}
C {lab_pin.sym} 1680 2890 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2860 0 0 {name=Cw_up model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 2830 0 1 {name=l227 sig_type=std_logic lab=up}
C {lab_pin.sym} 2100 2890 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3120 0 0 {name=Cw_upb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 3090 0 1 {name=l229 sig_type=std_logic lab=upb}
C {lab_pin.sym} 0 3150 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 3120 0 0 {name=Cw_dn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 420 3090 0 1 {name=l231 sig_type=std_logic lab=dn}
C {lab_pin.sym} 420 3150 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 3120 0 0 {name=Cw_dnb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 3090 0 1 {name=l233 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 840 3150 0 1 {name=l234 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 3120 0 0 {name=Cw_upn model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1260 3090 0 1 {name=l235 sig_type=std_logic lab=upn}
C {lab_pin.sym} 1260 3150 0 1 {name=l236 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 3120 0 0 {name=Cw_dnp model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 3090 0 1 {name=l237 sig_type=std_logic lab=dnp}
C {lab_pin.sym} 1680 3150 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 3120 0 0 {name=Cw_en model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 3090 0 1 {name=l239 sig_type=std_logic lab=en}
C {lab_pin.sym} 2100 3150 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3380 0 0 {name=Cw_preset model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 3350 0 1 {name=l241 sig_type=std_logic lab=preset}
C {lab_pin.sym} 0 3410 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 3380 0 0 {name=Cw_vmid model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 3350 0 1 {name=l243 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 420 3410 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3380 0 0 {name=MPEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3350 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 3410 0 1 {name=l246 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 3380 0 0 {name=l247 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 3380 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {enb for the dn NOR, static} 940 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3380 0 0 {name=MNEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3350 0 1 {name=l249 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1280 3410 0 1 {name=l250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 3380 0 0 {name=l251 sig_type=std_logic lab=en}
C {lab_pin.sym} 1280 3380 0 1 {name=l252 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 3380 0 0 {name=Cw_enb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 3350 0 1 {name=l253 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1680 3410 0 1 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3700 0 0 {name=MPE l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3670 0 1 {name=l300 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3730 0 1 {name=l301 sig_type=std_logic lab=xps}
C {lab_pin.sym} -20 3700 0 0 {name=l302 sig_type=std_logic lab=preset_gate}
C {lab_pin.sym} 20 3700 0 1 {name=l303 sig_type=std_logic lab=vdd}
T {on unless preset: the source runs while en is low, steered into vx, so pbias sees no step at the enable} 100 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 3700 0 0 {name=MPER l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 3670 0 1 {name=l304 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 3730 0 1 {name=l305 sig_type=std_logic lab=rxps}
C {lab_pin.sym} 400 3700 0 0 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 3700 0 1 {name=l307 sig_type=std_logic lab=vdd}
T {replica twin of MPE, 1/4, always on} 520 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 3700 0 0 {name=CVM model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 3670 0 1 {name=l316 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1680 3730 0 1 {name=l317 sig_type=std_logic lab=vss}
T {2 pF on vmid: the cascode gates' switching kicks would otherwise move the bias string's vmid} 1780 3660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3960 0 0 {name=Cw_xps model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 3930 0 1 {name=l318 sig_type=std_logic lab=xps}
C {lab_pin.sym} 0 3990 0 1 {name=l319 sig_type=std_logic lab=vss}
T {wire estimate} 100 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 3960 0 0 {name=Cw_rxps model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 3930 0 1 {name=l320 sig_type=std_logic lab=rxps}
C {lab_pin.sym} 420 3990 0 1 {name=l321 sig_type=std_logic lab=vss}
T {wire estimate} 520 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 3960 0 0 {name=MPPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 3930 0 1 {name=l322 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 3990 0 1 {name=l323 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 820 3960 0 0 {name=l324 sig_type=std_logic lab=preset}
C {lab_pin.sym} 860 3960 0 1 {name=l325 sig_type=std_logic lab=vdd}
T {presetb for the sink: the legs stop in preset, because from vctrl at 0 V the replica turns the source off and the follower cannot outrun the sink} 940 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 3960 0 0 {name=MNPR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3930 0 1 {name=l326 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1280 3990 0 1 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1240 3960 0 0 {name=l328 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1280 3960 0 1 {name=l329 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 3960 0 0 {name=Cw_presetb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1680 3930 0 1 {name=l330 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1680 3990 0 1 {name=l331 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 3960 0 0 {name=MPPG l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3930 0 1 {name=l332 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 3990 0 1 {name=l333 sig_type=std_logic lab=preset_gate}
C {lab_pin.sym} 2080 3960 0 0 {name=l334 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 2120 3960 0 1 {name=l335 sig_type=std_logic lab=vdd}
T {MPE's gate from a 0.5 um pull-down as enb was: the in-phase charge was trimmed with that gate's bounce} 2200 3920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4220 0 0 {name=MNPG l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4190 0 1 {name=l336 sig_type=std_logic lab=preset_gate}
C {lab_pin.sym} 20 4250 0 1 {name=l337 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 4220 0 0 {name=l338 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 20 4220 0 1 {name=l339 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 4220 0 0 {name=Cw_preset_gate model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 420 4190 0 1 {name=l340 sig_type=std_logic lab=preset_gate}
C {lab_pin.sym} 420 4250 0 1 {name=l341 sig_type=std_logic lab=vss}
