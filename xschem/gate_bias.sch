v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd_aux}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=nbias}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=pd}
C {opin.sym} -400 -280 0 0 {name=p5 lab=vgb}
T {m7 opens the bias units in power-down, since their drain leakage mirrored 15 times would exceed 0.1 uA at ff and 85 C} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=units}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {bias unit, about 10 uA at tt} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l5 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 -30 0 0 {name=l6 sig_type=std_logic lab=units}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {second bias unit} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=0.3u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l9 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -230 0 0 {name=l10 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 -170 0 0 {name=l11 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -200 0 0 {name=l12 sig_type=std_logic lab=vdd_aux}
T {mirror diode, short so that pg slews fast at wake-up} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M4 l=0.3u w=139u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -230 0 0 {name=l14 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 320 -170 0 0 {name=l15 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 320 -200 0 0 {name=l16 sig_type=std_logic lab=vdd_aux}
T {38.6 times, about 750 uA at tt and 400 uA at ss, which charge cc after power-down} 360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=M5 l=0.45u w=24u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l17 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 620 -130 0 0 {name=l18 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 620 -70 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {replica of the switch at about 31 uA/um at tt and 17 uA/um at ss} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l21 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 -130 0 0 {name=l22 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 920 -70 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {drops vgb in power-down} 960 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M7 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l25 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 -130 0 0 {name=l26 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -70 0 0 {name=l27 sig_type=std_logic lab=units}
C {lab_pin.sym} 20 -100 0 0 {name=l28 sig_type=std_logic lab=vss}
T {low leakage, little drop at ss_cold} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l29 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 -330 0 0 {name=l30 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 -270 0 0 {name=l31 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1220 -300 0 0 {name=l32 sig_type=std_logic lab=vdd_aux}
T {minimum inverter} 1260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -150 0 0 {name=l33 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 -180 0 0 {name=l34 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1220 -120 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -150 0 0 {name=l36 sig_type=std_logic lab=vss}
T {minimum inverter} 1260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=C1 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=l37 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 1200 130 0 0 {name=l38 sig_type=std_logic lab=vss}
T {takes the ac current of rb, 40 mV of ripple} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -100 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 0 {name=l39 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1500 -70 0 0 {name=l40 sig_type=std_logic lab=vss}
T {mirror gate net} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 -100 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 0 {name=l41 sig_type=std_logic lab=units}
C {lab_pin.sym} 1700 -70 0 0 {name=l42 sig_type=std_logic lab=vss}
T {short local net} 1740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 -100 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 -130 0 0 {name=l43 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1900 -70 0 0 {name=l44 sig_type=std_logic lab=vss}
T {short local net} 1940 -60 0 0 0.2 0.2 {}
