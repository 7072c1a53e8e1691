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
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -400 0 0 {name=l1 sig_type=std_logic lab=pd}
C {lab_pin.sym} -280 -430 0 0 {name=l2 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} -280 -370 0 0 {name=l3 sig_type=std_logic lab=top}
C {lab_pin.sym} -280 -400 0 0 {name=l4 sig_type=std_logic lab=vdd_aux}
T {header, off in power-down} -240 -360 0 0 0.2 0.2 {}
T {nbias is left open, since the bias current follows vdd_aux and the reference below cancels it} -400 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -250 0 0 {name=R2 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -280 0 0 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} -300 -220 0 0 {name=l6 sig_type=std_logic lab=na}
T {ra, about 20 kohm, sets ia into the lv diode} -260 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -250 0 0 {name=R3 w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -280 0 0 {name=l7 sig_type=std_logic lab=top}
C {lab_pin.sym} -100 -220 0 0 {name=l8 sig_type=std_logic lab=nb}
T {rb, matched to ra, sets ib into the hv diode} -60 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l9 sig_type=std_logic lab=na}
C {lab_pin.sym} -280 -30 0 0 {name=l10 sig_type=std_logic lab=na}
C {lab_pin.sym} -280 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {lv diode near weak inversion, its vgs falls faster with temperature than the hv diode's} -240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 0 0 0 {name=M15 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -120 0 0 0 {name=l13 sig_type=std_logic lab=nb}
C {lab_pin.sym} -80 -30 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} -80 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {hv diode, its vgs follows the switch's threshold} -40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M16 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l17 sig_type=std_logic lab=na}
C {lab_pin.sym} 120 -30 0 0 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 120 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {copies ia, long like m2} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M17 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 -30 0 0 {name=l22 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {copies ib} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M18 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 -430 0 0 {name=l26 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 320 -370 0 0 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 -400 0 0 {name=l28 sig_type=std_logic lab=vdd_aux}
T {ib mirror diode, wide so that pb sits high enough for m17} 360 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -400 0 0 {name=M19 l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -400 0 0 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 120 -430 0 0 {name=l30 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 120 -370 0 0 {name=l31 sig_type=std_logic lab=pg}
C {lab_pin.sym} 120 -400 0 0 {name=l32 sig_type=std_logic lab=vdd_aux}
T {returns ib to pg} 160 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l33 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -230 0 0 {name=l34 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 -170 0 0 {name=l35 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -200 0 0 {name=l36 sig_type=std_logic lab=vdd_aux}
T {carries ia less ib, 12 uA at tt, in which the supply cancels and the current falls with temperature} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M4 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l37 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -230 0 0 {name=l38 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 320 -170 0 0 {name=l39 sig_type=std_logic lab=drain}
C {lab_pin.sym} 320 -200 0 0 {name=l40 sig_type=std_logic lab=vdd_aux}
T {feed, six times m3, 70 uA at tt, at least 0.27 V beyond its vdsat because the replica drain sits one vsg under vgb} 360 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=M5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l41 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 620 -130 0 0 {name=l42 sig_type=std_logic lab=drain}
C {lab_pin.sym} 620 -70 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -100 0 0 {name=l44 sig_type=std_logic lab=vss}
T {replica of the switch, 4 um at 15 to 21 uA/um, its gate is vgb} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M10 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l45 sig_type=std_logic lab=drain}
C {lab_pin.sym} 620 -330 0 0 {name=l46 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 620 -270 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -300 0 0 {name=l48 sig_type=std_logic lab=vgb}
T {follower, sinks the pull-up current and holds vgb one vsg above the replica drain} 660 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M11 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l49 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 -330 0 0 {name=l50 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 920 -270 0 0 {name=l51 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 920 -300 0 0 {name=l52 sig_type=std_logic lab=vdd_aux}
T {follower's pull-up, about 170 uA at tt, a few uA at ss_cold where vgb sits 50 mV under vdd_aux} 960 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l53 sig_type=std_logic lab=pd}
C {lab_pin.sym} 920 -130 0 0 {name=l54 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 920 -70 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -100 0 0 {name=l56 sig_type=std_logic lab=vss}
T {drops vgb in power-down} 960 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l57 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 70 0 0 {name=l58 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 620 130 0 0 {name=l59 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 100 0 0 {name=l60 sig_type=std_logic lab=vdd_aux}
T {shuts the mirror in power-down, whose diode would otherwise copy the leakage of m16 six times into m4; the replica drain then floats up to vdd_aux, so m4 leaks nothing either} 660 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l61 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 -330 0 0 {name=l62 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 -270 0 0 {name=l63 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1220 -300 0 0 {name=l64 sig_type=std_logic lab=vdd_aux}
T {minimum inverter} 1260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -150 0 0 {name=l65 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 -180 0 0 {name=l66 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1220 -120 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -150 0 0 {name=l68 sig_type=std_logic lab=vss}
T {minimum inverter} 1260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=C1 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 70 0 0 {name=l69 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 1200 130 0 0 {name=l70 sig_type=std_logic lab=vss}
T {takes the ac current of rb and sets the loop's dominant pole} 1240 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -100 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 0 {name=l71 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1500 -70 0 0 {name=l72 sig_type=std_logic lab=vss}
T {mirror gate net} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 -100 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1900 -130 0 0 {name=l73 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1900 -70 0 0 {name=l74 sig_type=std_logic lab=vss}
T {short local net} 1940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -100 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 0 {name=l75 sig_type=std_logic lab=drain}
C {lab_pin.sym} 2100 -70 0 0 {name=l76 sig_type=std_logic lab=vss}
T {short local net} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=M13 l=0.2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -500 0 0 {name=l77 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1520 -530 0 0 {name=l78 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1520 -470 0 0 {name=l79 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1520 -500 0 0 {name=l80 sig_type=std_logic lab=vdd_aux}
T {wake boost, strong pull-up while slow is low, longer than minimum for less leakage in power-down} 1560 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -350 0 0 {name=M14 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -350 0 0 {name=l81 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1520 -380 0 0 {name=l82 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1520 -320 0 0 {name=l83 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 1520 -350 0 0 {name=l84 sig_type=std_logic lab=vdd_aux}
T {opens as slow rises after pd falls, and the follower sinks the overshoot; m11 alone is far too weak to charge cc at ss_cold} 1560 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 -500 0 0 {name=R1 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -530 0 0 {name=l85 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1800 -470 0 0 {name=l86 sig_type=std_logic lab=slow}
T {boost delay} 1840 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -500 0 0 {name=C6 model=cap_cmim w=22u l=22u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -530 0 0 {name=l87 sig_type=std_logic lab=slow}
C {lab_pin.sym} 2100 -470 0 0 {name=l88 sig_type=std_logic lab=vss}
T {boost delay} 2140 -460 0 0 0.2 0.2 {}
