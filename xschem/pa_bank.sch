v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {binary groups of one unit, 105 fF with a 128 um switch, for a drain-peak step near 0.04 vdd} 0 -520 0 0 0.2 0.2 {}
T {det bench crossings with the core extracted in model/records/bank_centring_det.csv} 0 -500 0 0 0.2 0.2 {}
T {unit q short of 20 at ss_hot, since a wider switch keeps more of an off unit and the crossings leave the range} 0 -480 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd_aux}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=drain}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=b0}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=b1}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=b2}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=b3}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=8.31u l=8.31u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=drain}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=x0}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 130 0 0 {name=M1 l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 130 0 0 {name=l3 sig_type=std_logic lab=b0}
C {lab_pin.sym} 0 100 0 0 {name=l4 sig_type=std_logic lab=x0}
C {lab_pin.sym} 0 130 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 160 0 0 {name=l6 sig_type=std_logic lab=vss}
T {unit 105 fF} 40 20 0 0 0.2 0.2 {}
T {unit switch, 1.2 um per fF keeps a third of an off unit} 40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 250 50 0 0 {name=R1 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 20 0 0 {name=l7 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 250 80 0 0 {name=l8 sig_type=std_logic lab=x0}
T {100 kohm pull-up holds the off unit at vdd_aux} 290 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C2 model=cap_cmim w=8.31u l=8.31u m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l11 sig_type=std_logic lab=drain}
C {lab_pin.sym} 0 430 0 0 {name=l12 sig_type=std_logic lab=x1}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 530 0 0 {name=M2 l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 530 0 0 {name=l13 sig_type=std_logic lab=b1}
C {lab_pin.sym} 0 500 0 0 {name=l14 sig_type=std_logic lab=x1}
C {lab_pin.sym} 0 530 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 560 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 400 0 0 {name=C3 model=cap_cmim w=8.31u l=8.31u m=1 spiceprefix=X}
C {lab_pin.sym} 150 370 0 0 {name=l17 sig_type=std_logic lab=drain}
C {lab_pin.sym} 150 430 0 0 {name=l18 sig_type=std_logic lab=x1}
C {sg13g2_pr/sg13_hv_nmos.sym} 130 530 0 0 {name=M3 l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 110 530 0 0 {name=l19 sig_type=std_logic lab=b1}
C {lab_pin.sym} 150 500 0 0 {name=l20 sig_type=std_logic lab=x1}
C {lab_pin.sym} 150 530 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 560 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 400 450 0 0 {name=R2 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 420 0 0 {name=l23 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 400 480 0 0 {name=l24 sig_type=std_logic lab=x1}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C4 model=cap_cmim w=8.31u l=8.31u m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l27 sig_type=std_logic lab=drain}
C {lab_pin.sym} 0 830 0 0 {name=l28 sig_type=std_logic lab=x2}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 930 0 0 {name=M4 l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 930 0 0 {name=l29 sig_type=std_logic lab=b2}
C {lab_pin.sym} 0 900 0 0 {name=l30 sig_type=std_logic lab=x2}
C {lab_pin.sym} 0 930 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 960 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 800 0 0 {name=C5 model=cap_cmim w=8.31u l=8.31u m=1 spiceprefix=X}
C {lab_pin.sym} 150 770 0 0 {name=l33 sig_type=std_logic lab=drain}
C {lab_pin.sym} 150 830 0 0 {name=l34 sig_type=std_logic lab=x2}
C {sg13g2_pr/sg13_hv_nmos.sym} 130 930 0 0 {name=M5 l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 110 930 0 0 {name=l35 sig_type=std_logic lab=b2}
C {lab_pin.sym} 150 900 0 0 {name=l36 sig_type=std_logic lab=x2}
C {lab_pin.sym} 150 930 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 960 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=C6 model=cap_cmim w=8.31u l=8.31u m=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l39 sig_type=std_logic lab=drain}
C {lab_pin.sym} 300 830 0 0 {name=l40 sig_type=std_logic lab=x2}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 930 0 0 {name=M6 l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 930 0 0 {name=l41 sig_type=std_logic lab=b2}
C {lab_pin.sym} 300 900 0 0 {name=l42 sig_type=std_logic lab=x2}
C {lab_pin.sym} 300 930 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 960 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 800 0 0 {name=C7 model=cap_cmim w=8.31u l=8.31u m=1 spiceprefix=X}
C {lab_pin.sym} 450 770 0 0 {name=l45 sig_type=std_logic lab=drain}
C {lab_pin.sym} 450 830 0 0 {name=l46 sig_type=std_logic lab=x2}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 930 0 0 {name=M7 l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 410 930 0 0 {name=l47 sig_type=std_logic lab=b2}
C {lab_pin.sym} 450 900 0 0 {name=l48 sig_type=std_logic lab=x2}
C {lab_pin.sym} 450 930 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 960 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 700 850 0 0 {name=R3 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 820 0 0 {name=l51 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 700 880 0 0 {name=l52 sig_type=std_logic lab=x2}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C8 model=cap_cmim w=8.31u l=8.31u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l55 sig_type=std_logic lab=drain}
C {lab_pin.sym} 0 1230 0 0 {name=l56 sig_type=std_logic lab=x3}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 1330 0 0 {name=M8 l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -40 1330 0 0 {name=l57 sig_type=std_logic lab=b3}
C {lab_pin.sym} 0 1300 0 0 {name=l58 sig_type=std_logic lab=x3}
C {lab_pin.sym} 0 1330 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 1360 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 1200 0 0 {name=C9 model=cap_cmim w=8.31u l=8.31u m=1 spiceprefix=X}
C {lab_pin.sym} 150 1170 0 0 {name=l61 sig_type=std_logic lab=drain}
C {lab_pin.sym} 150 1230 0 0 {name=l62 sig_type=std_logic lab=x3}
C {sg13g2_pr/sg13_hv_nmos.sym} 130 1330 0 0 {name=M9 l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 110 1330 0 0 {name=l63 sig_type=std_logic lab=b3}
C {lab_pin.sym} 150 1300 0 0 {name=l64 sig_type=std_logic lab=x3}
C {lab_pin.sym} 150 1330 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 150 1360 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=C10 model=cap_cmim w=8.31u l=8.31u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l67 sig_type=std_logic lab=drain}
C {lab_pin.sym} 300 1230 0 0 {name=l68 sig_type=std_logic lab=x3}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 1330 0 0 {name=M10 l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 1330 0 0 {name=l69 sig_type=std_logic lab=b3}
C {lab_pin.sym} 300 1300 0 0 {name=l70 sig_type=std_logic lab=x3}
C {lab_pin.sym} 300 1330 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 1360 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 450 1200 0 0 {name=C11 model=cap_cmim w=8.31u l=8.31u m=1 spiceprefix=X}
C {lab_pin.sym} 450 1170 0 0 {name=l73 sig_type=std_logic lab=drain}
C {lab_pin.sym} 450 1230 0 0 {name=l74 sig_type=std_logic lab=x3}
C {sg13g2_pr/sg13_hv_nmos.sym} 430 1330 0 0 {name=M11 l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 410 1330 0 0 {name=l75 sig_type=std_logic lab=b3}
C {lab_pin.sym} 450 1300 0 0 {name=l76 sig_type=std_logic lab=x3}
C {lab_pin.sym} 450 1330 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 450 1360 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=C12 model=cap_cmim w=8.31u l=8.31u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l79 sig_type=std_logic lab=drain}
C {lab_pin.sym} 600 1230 0 0 {name=l80 sig_type=std_logic lab=x3}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1330 0 0 {name=M12 l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1330 0 0 {name=l81 sig_type=std_logic lab=b3}
C {lab_pin.sym} 600 1300 0 0 {name=l82 sig_type=std_logic lab=x3}
C {lab_pin.sym} 600 1330 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1360 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 750 1200 0 0 {name=C13 model=cap_cmim w=8.31u l=8.31u m=1 spiceprefix=X}
C {lab_pin.sym} 750 1170 0 0 {name=l85 sig_type=std_logic lab=drain}
C {lab_pin.sym} 750 1230 0 0 {name=l86 sig_type=std_logic lab=x3}
C {sg13g2_pr/sg13_hv_nmos.sym} 730 1330 0 0 {name=M13 l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 710 1330 0 0 {name=l87 sig_type=std_logic lab=b3}
C {lab_pin.sym} 750 1300 0 0 {name=l88 sig_type=std_logic lab=x3}
C {lab_pin.sym} 750 1330 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 750 1360 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=C14 model=cap_cmim w=8.31u l=8.31u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l91 sig_type=std_logic lab=drain}
C {lab_pin.sym} 900 1230 0 0 {name=l92 sig_type=std_logic lab=x3}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 1330 0 0 {name=M14 l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1330 0 0 {name=l93 sig_type=std_logic lab=b3}
C {lab_pin.sym} 900 1300 0 0 {name=l94 sig_type=std_logic lab=x3}
C {lab_pin.sym} 900 1330 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1360 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 1200 0 0 {name=C15 model=cap_cmim w=8.31u l=8.31u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 1170 0 0 {name=l97 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1050 1230 0 0 {name=l98 sig_type=std_logic lab=x3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1030 1330 0 0 {name=M15 l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 1330 0 0 {name=l99 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1050 1300 0 0 {name=l100 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1050 1330 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1050 1360 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 1250 0 0 {name=R4 w=0.5e-6 l=192e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1220 0 0 {name=l103 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1300 1280 0 0 {name=l104 sig_type=std_logic lab=x3}
T {dummy units at the row ends, every terminal on vss} 1500 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=C16 model=cap_cmim w=8.31u l=8.31u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1230 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 1330 0 0 {name=M16 l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1330 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1300 0 0 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1330 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 1360 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1650 1200 0 0 {name=C17 model=cap_cmim w=8.31u l=8.31u m=1 spiceprefix=X}
C {lab_pin.sym} 1650 1170 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 1230 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1630 1330 0 0 {name=M17 l=0.45u w=128u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1610 1330 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 1300 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 1330 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1650 1360 0 0 {name=l116 sig_type=std_logic lab=vss}
