v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {header, off in power-down} 60 -250 0 0 0.2 0.2 {}
T {about 10 uA at tt, set by the resistor} 60 -130 0 0 0.2 0.2 {}
T {long diode for the mirrors' matching} 60 10 0 0 0.2 0.2 {}
T {discharges nbias in power-down} 260 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -270 0 0 {name=l2 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 -240 0 0 {name=l3 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 -210 0 0 {name=l4 sig_type=std_logic lab=top}
C {sg13g2_pr/rppd.sym} 20 -120 0 0 {name=R1 w=0.5e-6 l=128e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -150 0 0 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 -90 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l7 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -10 0 0 {name=l8 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 20 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 20 0 0 {name=l11 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 -10 0 0 {name=l12 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 20 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 50 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 20 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 -10 0 0 {name=l15 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 400 50 0 0 {name=l16 sig_type=std_logic lab=vss}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vdd_aux}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p3 lab=pd}
C {opin.sym} -200 -210 0 0 {name=p4 lab=nbias}
