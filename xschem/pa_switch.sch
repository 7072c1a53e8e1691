v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -90 0 0 {name=p1 lab=drain}
C {ipin.sym} -200 -60 0 0 {name=p2 lab=gate}
C {iopin.sym} -200 -30 0 0 {name=p3 lab=source}
C {iopin.sym} -200 0 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=drain}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=source}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=gate}
C {lab_pin.sym} 220 -30 0 0 {name=l6 sig_type=std_logic lab=drain}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=source}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 -30 0 0 {name=l10 sig_type=std_logic lab=drain}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=source}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 -30 0 0 {name=l14 sig_type=std_logic lab=drain}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=source}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M5 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 -30 0 0 {name=l18 sig_type=std_logic lab=drain}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=source}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M6 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=source}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M7 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 -30 0 0 {name=l26 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=source}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=M8 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l29 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1420 -30 0 0 {name=l30 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=source}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M9 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1620 -30 0 0 {name=l34 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1620 30 0 0 {name=l35 sig_type=std_logic lab=source}
C {lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M10 l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l37 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1820 -30 0 0 {name=l38 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1820 30 0 0 {name=l39 sig_type=std_logic lab=source}
C {lab_pin.sym} 1820 0 0 0 {name=l40 sig_type=std_logic lab=vss}
T {ten separate 100 um devices, each with its own gate strap, so that the extracted switch keeps them} 0 60 0 0 0.2 0.2 {}
T {L 0.45 um, the shortest hv length, for the least ron} 0 80 0 0 0.2 0.2 {}
T {op at tt: rg 38.8 ohm each, 3.88 ohm for the whole switch with its 2.3 pF of gate} 0 100 0 0 0.2 0.2 {}
