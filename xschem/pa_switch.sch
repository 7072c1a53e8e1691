v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {700 um set on the stage sweep, 10 um fingers} 60 -60 0 0 0.2 0.2 {}
T {shortest hv length for the least ron} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=700u ng=70 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=drain}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 0 0 0 {name=C1 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 sig_type=std_logic lab=drain}
C {lab_pin.sym} 200 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=C2 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 sig_type=std_logic lab=gate}
C {lab_pin.sym} 300 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {drain strap over the fingers} 220 40 0 0 0.2 0.2 {}
T {gate strap} 320 40 0 0 0.2 0.2 {}
C {iopin.sym} -200 -60 0 0 {name=p1 lab=drain}
C {ipin.sym} -200 -30 0 0 {name=p2 lab=gate}
C {iopin.sym} -200 0 0 0 {name=p3 lab=vss}
