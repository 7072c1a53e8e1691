v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {about 2.5 uA from the bias mirror} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 -30 0 0 {name=l6 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 0 0 0 {name=l7 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 30 0 0 {name=l8 sig_type=std_logic lab=pbias}
T {tail mirror diode} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=vdd_aux}
T {holds the tail current through the strobe kick} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l11 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 -30 0 0 {name=l12 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 0 0 0 {name=l13 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 30 0 0 {name=l14 sig_type=std_logic lab=ptail}
T {tail, four times the diode} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l15 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1600 30 0 0 {name=l16 sig_type=std_logic lab=vss}
T {bias wire} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l17 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 220 0 0 {name=l18 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 20 250 0 0 {name=l19 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 20 280 0 0 {name=l20 sig_type=std_logic lab=ca}
T {input pair, area for offset, own well} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l21 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 220 0 0 {name=l22 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 420 250 0 0 {name=l23 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 420 280 0 0 {name=l24 sig_type=std_logic lab=cb}
T {input pair, area for offset, own well} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 220 0 0 {name=l26 sig_type=std_logic lab=ca}
C {lab_pin.sym} 820 250 0 0 {name=l27 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 280 0 0 {name=l28 sig_type=std_logic lab=pa}
T {cascode, keeps the latch kick off the held values} 860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 220 0 0 {name=l30 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1220 250 0 0 {name=l31 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 280 0 0 {name=l32 sig_type=std_logic lab=pb}
T {cascode, keeps the latch kick off the held values} 1260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 250 0 0 {name=R1 w=0.5e-6 l=59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 220 0 0 {name=l33 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1600 280 0 0 {name=l34 sig_type=std_logic lab=vss}
T {30k load, gain about 4} 1660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R2 w=0.5e-6 l=59u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l35 sig_type=std_logic lab=pb}
C {lab_pin.sym} 0 530 0 0 {name=l36 sig_type=std_logic lab=vss}
T {30k load, gain about 4} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l37 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 400 530 0 0 {name=l38 sig_type=std_logic lab=vss}
T {tail wire} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l39 sig_type=std_logic lab=ca}
C {lab_pin.sym} 800 530 0 0 {name=l40 sig_type=std_logic lab=vss}
T {cascode wire} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l41 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1200 530 0 0 {name=l42 sig_type=std_logic lab=vss}
T {cascode wire} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 500 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 470 0 0 {name=l43 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1600 530 0 0 {name=l44 sig_type=std_logic lab=vss}
T {preamp output wire} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 750 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l45 sig_type=std_logic lab=pb}
C {lab_pin.sym} 0 780 0 0 {name=l46 sig_type=std_logic lab=vss}
T {preamp output wire} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 750 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l47 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 720 0 0 {name=l48 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 750 0 0 {name=l49 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 780 0 0 {name=l50 sig_type=std_logic lab=clkn}
T {slow inverter, the latch fires after the holds open} 460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=M9 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=l51 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 720 0 0 {name=l52 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 820 750 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 780 0 0 {name=l54 sig_type=std_logic lab=vss}
T {slow inverter} 860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 750 0 0 {name=C8 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 720 0 0 {name=l55 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1200 780 0 0 {name=l56 sig_type=std_logic lab=vss}
T {14 ff, sets the delay near 0.2 ns} 1260 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 750 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 750 0 0 {name=l57 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1620 720 0 0 {name=l58 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 750 0 0 {name=l59 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 780 0 0 {name=l60 sig_type=std_logic lab=strobe}
T {restores the edge} 1660 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l61 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 20 970 0 0 {name=l62 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 20 1000 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1030 0 0 {name=l64 sig_type=std_logic lab=vss}
T {restores the edge} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l65 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 400 1030 0 0 {name=l66 sig_type=std_logic lab=vss}
T {strobe wire} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l67 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 820 970 0 0 {name=l68 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 1000 0 0 {name=l69 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 1030 0 0 {name=l70 sig_type=std_logic lab=clkb}
T {clock inverter, minimum} 860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l71 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1220 970 0 0 {name=l72 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 1000 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1030 0 0 {name=l74 sig_type=std_logic lab=vss}
T {clock inverter, minimum} 1260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1000 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=l75 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1600 1030 0 0 {name=l76 sig_type=std_logic lab=vss}
T {clock wire to the resets} 1660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1250 0 0 {name=l77 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 1220 0 0 {name=l78 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 1250 0 0 {name=l79 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 1280 0 0 {name=l80 sig_type=std_logic lab=tail}
T {tail, on while the strobe is high, short for speed} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1250 0 0 {name=M15 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1250 0 0 {name=l81 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 1220 0 0 {name=l82 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 1250 0 0 {name=l83 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 1280 0 0 {name=l84 sig_type=std_logic lab=xp}
T {latch pair, crossed so cmp is high when inp is above inn} 460 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1250 0 0 {name=M16 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1250 0 0 {name=l85 sig_type=std_logic lab=pa}
C {lab_pin.sym} 820 1220 0 0 {name=l86 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 1250 0 0 {name=l87 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 1280 0 0 {name=l88 sig_type=std_logic lab=xn}
T {latch pair, own well} 860 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1250 0 0 {name=l89 sig_type=std_logic lab=op}
C {lab_pin.sym} 1220 1220 0 0 {name=l90 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1220 1250 0 0 {name=l91 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 1280 0 0 {name=l92 sig_type=std_logic lab=on}
T {cross-coupled pair, minimum for speed} 1260 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1250 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1250 0 0 {name=l93 sig_type=std_logic lab=on}
C {lab_pin.sym} 1620 1220 0 0 {name=l94 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1620 1250 0 0 {name=l95 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 1280 0 0 {name=l96 sig_type=std_logic lab=op}
T {cross-coupled pair, minimum for speed} 1660 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l97 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 1470 0 0 {name=l98 sig_type=std_logic lab=on}
C {lab_pin.sym} 20 1500 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1530 0 0 {name=l100 sig_type=std_logic lab=vss}
T {cross-coupled pair, minimum for speed} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l101 sig_type=std_logic lab=on}
C {lab_pin.sym} 420 1470 0 0 {name=l102 sig_type=std_logic lab=op}
C {lab_pin.sym} 420 1500 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1530 0 0 {name=l104 sig_type=std_logic lab=vss}
T {cross-coupled pair, minimum for speed} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l105 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 820 1470 0 0 {name=l106 sig_type=std_logic lab=on}
C {lab_pin.sym} 820 1500 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1530 0 0 {name=l108 sig_type=std_logic lab=vss}
T {minimum, resets while the strobe is low} 860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l109 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 1470 0 0 {name=l110 sig_type=std_logic lab=op}
C {lab_pin.sym} 1220 1500 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1530 0 0 {name=l112 sig_type=std_logic lab=vss}
T {minimum, resets while the strobe is low} 1260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l113 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1620 1470 0 0 {name=l114 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1620 1500 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1530 0 0 {name=l116 sig_type=std_logic lab=vss}
T {minimum, clears the stack, no memory} 1660 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1750 0 0 {name=l117 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 1720 0 0 {name=l118 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 1750 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1780 0 0 {name=l120 sig_type=std_logic lab=vss}
T {minimum, clears the stack, no memory} 60 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1750 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1720 0 0 {name=l121 sig_type=std_logic lab=tail}
C {lab_pin.sym} 400 1780 0 0 {name=l122 sig_type=std_logic lab=vss}
T {tail wire} 460 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1750 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1720 0 0 {name=l123 sig_type=std_logic lab=xp}
C {lab_pin.sym} 800 1780 0 0 {name=l124 sig_type=std_logic lab=vss}
T {stack wire} 860 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1750 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1720 0 0 {name=l125 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1200 1780 0 0 {name=l126 sig_type=std_logic lab=vss}
T {stack wire} 1260 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1750 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 1720 0 0 {name=l127 sig_type=std_logic lab=op}
C {lab_pin.sym} 1600 1780 0 0 {name=l128 sig_type=std_logic lab=vss}
T {output wire to the latch} 1660 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l129 sig_type=std_logic lab=on}
C {lab_pin.sym} 0 2030 0 0 {name=l130 sig_type=std_logic lab=vss}
T {output wire to the latch} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2000 0 0 {name=l131 sig_type=std_logic lab=on}
C {lab_pin.sym} 420 1970 0 0 {name=l132 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 2000 0 0 {name=l133 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 2030 0 0 {name=l134 sig_type=std_logic lab=s1}
T {set-reset latch, minimum} 460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2000 0 0 {name=l135 sig_type=std_logic lab=outb}
C {lab_pin.sym} 820 1970 0 0 {name=l136 sig_type=std_logic lab=s1}
C {lab_pin.sym} 820 2000 0 0 {name=l137 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 2030 0 0 {name=l138 sig_type=std_logic lab=out}
T {set-reset latch, minimum} 860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2000 0 0 {name=l139 sig_type=std_logic lab=on}
C {lab_pin.sym} 1220 1970 0 0 {name=l140 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 2000 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2030 0 0 {name=l142 sig_type=std_logic lab=vss}
T {set-reset latch, minimum} 1260 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2000 0 0 {name=l143 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1620 1970 0 0 {name=l144 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 2000 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2030 0 0 {name=l146 sig_type=std_logic lab=vss}
T {set-reset latch, minimum} 1660 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2250 0 0 {name=l147 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 2220 0 0 {name=l148 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 2250 0 0 {name=l149 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 2280 0 0 {name=l150 sig_type=std_logic lab=s2}
T {set-reset latch, minimum} 60 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2250 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2250 0 0 {name=l151 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 2220 0 0 {name=l152 sig_type=std_logic lab=s2}
C {lab_pin.sym} 420 2250 0 0 {name=l153 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 2280 0 0 {name=l154 sig_type=std_logic lab=outb}
T {set-reset latch, minimum} 460 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2250 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2250 0 0 {name=l155 sig_type=std_logic lab=op}
C {lab_pin.sym} 820 2220 0 0 {name=l156 sig_type=std_logic lab=outb}
C {lab_pin.sym} 820 2250 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2280 0 0 {name=l158 sig_type=std_logic lab=vss}
T {set-reset latch, minimum} 860 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2250 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2250 0 0 {name=l159 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 2220 0 0 {name=l160 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1220 2250 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2280 0 0 {name=l162 sig_type=std_logic lab=vss}
T {set-reset latch, minimum} 1260 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2250 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 2220 0 0 {name=l163 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1600 2280 0 0 {name=l164 sig_type=std_logic lab=vss}
T {latch wire} 1660 2290 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd_aux}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=clk}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=nbias}
C {opin.sym} -400 -120 0 0 {name=p7 lab=out}
