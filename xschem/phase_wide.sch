v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_wide.sch: wide up or dn pulse detector with a hold} 0 -260 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=upb}
C {ipin.sym} -400 40 0 0 {name=p2 lab=dnb}
C {opin.sym} -400 80 0 0 {name=p3 lab=phase_wide}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=charge}
T {about 5 kohm: with C1 it sets the firing width, so the width follows R and C} 80 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MPU l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l3 sig_type=std_logic lab=charge}
C {lab_pin.sym} 440 30 0 1 {name=l4 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 400 0 0 0 {name=l5 sig_type=std_logic lab=upb}
C {lab_pin.sym} 440 0 0 1 {name=l6 sig_type=std_logic lab=vdd}
T {4 um: charge while upb is low, small on-resistance beside R1} 500 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MPD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l7 sig_type=std_logic lab=charge}
C {lab_pin.sym} 860 30 0 1 {name=l8 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 820 0 0 0 {name=l9 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 860 0 0 1 {name=l10 sig_type=std_logic lab=vdd}
T {charge while dnb is low} 920 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MNU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1280 30 0 1 {name=l12 sig_type=std_logic lab=ramp_s1}
C {lab_pin.sym} 1240 0 0 0 {name=l13 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1280 0 0 1 {name=l14 sig_type=std_logic lab=vss}
T {clear between pulses} 1340 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l15 sig_type=std_logic lab=ramp_s1}
C {lab_pin.sym} 1700 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l17 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 1700 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {series clear, dn side} 1760 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C1 model=cap_cmim w=5.77e-6 l=5.77e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l19 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 2100 30 0 1 {name=l20 sig_type=std_logic lab=vss}
T {ramp capacitor, 50 fF} 2180 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 290 0 1 {name=l22 sig_type=std_logic lab=fireb}
C {lab_pin.sym} -20 260 0 0 {name=l23 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 20 260 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {sense inverter 2/1 um: trips near vdd/2} 80 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MNS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l25 sig_type=std_logic lab=fireb}
C {lab_pin.sym} 440 290 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 260 0 0 {name=l27 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 440 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {sense inverter, pull-down} 500 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MPH l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 290 0 1 {name=l30 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 260 0 0 {name=l31 sig_type=std_logic lab=fireb}
C {lab_pin.sym} 860 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {4 um: a short trip still fills C2} 920 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 260 0 0 {name=R2 w=0.5e-6 l=365e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 230 0 1 {name=l33 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1260 290 0 1 {name=l34 sig_type=std_logic lab=vss}
T {about 190 kohm: with C2 holds phase_wide longer than a clk cycle after the pulse} 1340 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 260 0 0 {name=C2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 230 0 1 {name=l35 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1680 290 0 1 {name=l36 sig_type=std_logic lab=vss}
T {hold capacitor, 0.2 pF} 1760 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=MPO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 290 0 1 {name=l38 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 2080 260 0 0 {name=l39 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2120 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {output, first inverter} 2180 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l41 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 20 550 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 520 0 0 {name=l43 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=vss}
T {first inverter, pull-down} 80 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=MPO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 550 0 1 {name=l46 sig_type=std_logic lab=phase_wide}
C {lab_pin.sym} 400 520 0 0 {name=l47 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 440 520 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {output inverter to the logic} 500 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=MNO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l49 sig_type=std_logic lab=phase_wide}
C {lab_pin.sym} 860 550 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 520 0 0 {name=l51 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 860 520 0 1 {name=l52 sig_type=std_logic lab=vss}
T {output inverter, pull-down} 920 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 520 0 0 {name=Cw_charge model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 490 0 1 {name=l53 sig_type=std_logic lab=charge}
C {lab_pin.sym} 1260 550 0 1 {name=l54 sig_type=std_logic lab=vss}
T {wire estimate} 1340 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1680 520 0 0 {name=Cw_ramp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 490 0 1 {name=l55 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1680 550 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 520 0 0 {name=Cw_ramp_s1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2100 490 0 1 {name=l57 sig_type=std_logic lab=ramp_s1}
C {lab_pin.sym} 2100 550 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=Cw_fireb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l59 sig_type=std_logic lab=fireb}
C {lab_pin.sym} 0 810 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 780 0 0 {name=Cw_hold model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l61 sig_type=std_logic lab=hold}
C {lab_pin.sym} 420 810 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 780 0 0 {name=Cw_holdb model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 840 750 0 1 {name=l63 sig_type=std_logic lab=holdb}
C {lab_pin.sym} 840 810 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 780 0 0 {name=Cw_phase_wide model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 750 0 1 {name=l65 sig_type=std_logic lab=phase_wide}
C {lab_pin.sym} 1260 810 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 780 0 0 {name=Cw_upb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1680 750 0 1 {name=l67 sig_type=std_logic lab=upb}
C {lab_pin.sym} 1680 810 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 780 0 0 {name=Cw_dnb model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 750 0 1 {name=l69 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 2100 810 0 1 {name=l70 sig_type=std_logic lab=vss}
