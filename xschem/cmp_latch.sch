v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 0 0 0 {name=l3 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 30 0 0 {name=l4 sig_type=std_logic lab=clkb}
T {clock inverter, minimum} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -30 0 0 {name=l6 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 420 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {clock inverter, minimum} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {clock wire to the resets} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l11 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 -30 0 0 {name=l12 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 0 0 0 {name=l13 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 30 0 0 {name=l14 sig_type=std_logic lab=tail}
T {tail, on while clk is high, short for speed} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M4 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1620 -30 0 0 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 0 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 30 0 0 {name=l18 sig_type=std_logic lab=xp}
T {input pair, area for offset, own well} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l19 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2020 -30 0 0 {name=l20 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 0 0 0 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2020 30 0 0 {name=l22 sig_type=std_logic lab=xn}
T {input pair, area for offset, own well} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l23 sig_type=std_logic lab=op}
C {lab_pin.sym} 20 220 0 0 {name=l24 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 250 0 0 {name=l25 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 280 0 0 {name=l26 sig_type=std_logic lab=on}
T {cross-coupled pair, minimum for speed} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 250 0 0 {name=l27 sig_type=std_logic lab=on}
C {lab_pin.sym} 420 220 0 0 {name=l28 sig_type=std_logic lab=xn}
C {lab_pin.sym} 420 250 0 0 {name=l29 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 280 0 0 {name=l30 sig_type=std_logic lab=op}
T {cross-coupled pair, minimum for speed} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 250 0 0 {name=l31 sig_type=std_logic lab=op}
C {lab_pin.sym} 820 220 0 0 {name=l32 sig_type=std_logic lab=on}
C {lab_pin.sym} 820 250 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 280 0 0 {name=l34 sig_type=std_logic lab=vss}
T {cross-coupled pair, minimum for speed} 860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 250 0 0 {name=l35 sig_type=std_logic lab=on}
C {lab_pin.sym} 1220 220 0 0 {name=l36 sig_type=std_logic lab=op}
C {lab_pin.sym} 1220 250 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 280 0 0 {name=l38 sig_type=std_logic lab=vss}
T {cross-coupled pair, minimum for speed} 1260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 0 {name=l39 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1620 220 0 0 {name=l40 sig_type=std_logic lab=on}
C {lab_pin.sym} 1620 250 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 280 0 0 {name=l42 sig_type=std_logic lab=vss}
T {minimum, resets while clk is low} 1660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 250 0 0 {name=l43 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2020 220 0 0 {name=l44 sig_type=std_logic lab=op}
C {lab_pin.sym} 2020 250 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 280 0 0 {name=l46 sig_type=std_logic lab=vss}
T {minimum, resets while clk is low} 2060 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l47 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 470 0 0 {name=l48 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 500 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 530 0 0 {name=l50 sig_type=std_logic lab=vss}
T {minimum, clears the stack, no memory} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l51 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 420 470 0 0 {name=l52 sig_type=std_logic lab=xn}
C {lab_pin.sym} 420 500 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 530 0 0 {name=l54 sig_type=std_logic lab=vss}
T {minimum, clears the stack, no memory} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 470 0 0 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 800 530 0 0 {name=l56 sig_type=std_logic lab=vss}
T {tail wire} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 500 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l57 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1200 530 0 0 {name=l58 sig_type=std_logic lab=vss}
T {stack wire} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 500 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 470 0 0 {name=l59 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1600 530 0 0 {name=l60 sig_type=std_logic lab=vss}
T {stack wire} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 500 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 470 0 0 {name=l61 sig_type=std_logic lab=op}
C {lab_pin.sym} 2000 530 0 0 {name=l62 sig_type=std_logic lab=vss}
T {output wire to the latch} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 750 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 720 0 0 {name=l63 sig_type=std_logic lab=on}
C {lab_pin.sym} 0 780 0 0 {name=l64 sig_type=std_logic lab=vss}
T {output wire to the latch} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 750 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l65 sig_type=std_logic lab=on}
C {lab_pin.sym} 420 720 0 0 {name=l66 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 750 0 0 {name=l67 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 780 0 0 {name=l68 sig_type=std_logic lab=s1}
T {set-reset latch, minimum} 460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 750 0 0 {name=l69 sig_type=std_logic lab=outb}
C {lab_pin.sym} 820 720 0 0 {name=l70 sig_type=std_logic lab=s1}
C {lab_pin.sym} 820 750 0 0 {name=l71 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 780 0 0 {name=l72 sig_type=std_logic lab=out}
T {set-reset latch, minimum} 860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l73 sig_type=std_logic lab=on}
C {lab_pin.sym} 1220 720 0 0 {name=l74 sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 750 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l76 sig_type=std_logic lab=vss}
T {set-reset latch, minimum} 1260 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 750 0 0 {name=l77 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1620 720 0 0 {name=l78 sig_type=std_logic lab=out}
C {lab_pin.sym} 1620 750 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 780 0 0 {name=l80 sig_type=std_logic lab=vss}
T {set-reset latch, minimum} 1660 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 750 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 750 0 0 {name=l81 sig_type=std_logic lab=op}
C {lab_pin.sym} 2020 720 0 0 {name=l82 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 2020 750 0 0 {name=l83 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 2020 780 0 0 {name=l84 sig_type=std_logic lab=s2}
T {set-reset latch, minimum} 2060 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 970 0 0 {name=l86 sig_type=std_logic lab=s2}
C {lab_pin.sym} 20 1000 0 0 {name=l87 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 1030 0 0 {name=l88 sig_type=std_logic lab=outb}
T {set-reset latch, minimum} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l89 sig_type=std_logic lab=op}
C {lab_pin.sym} 420 970 0 0 {name=l90 sig_type=std_logic lab=outb}
C {lab_pin.sym} 420 1000 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1030 0 0 {name=l92 sig_type=std_logic lab=vss}
T {set-reset latch, minimum} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l93 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 970 0 0 {name=l94 sig_type=std_logic lab=outb}
C {lab_pin.sym} 820 1000 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1030 0 0 {name=l96 sig_type=std_logic lab=vss}
T {set-reset latch, minimum} 860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l97 sig_type=std_logic lab=outb}
C {lab_pin.sym} 1200 1030 0 0 {name=l98 sig_type=std_logic lab=vss}
T {latch wire} 1260 1040 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd_aux}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -150 0 0 {name=p6 lab=out}
