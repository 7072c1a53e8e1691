v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=drain}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=tap}
T {ctop 100 ff, about 60 ff on the drain} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=9.67u l=9.67u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 sig_type=std_logic lab=tap}
C {lab_pin.sym} 400 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {k equal to rbot over both legs} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5e-6 l=117.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 sig_type=std_logic lab=drain}
C {lab_pin.sym} 800 30 0 0 {name=l6 sig_type=std_logic lab=rtap}
T {rtop 60k} 860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=0.5e-6 l=77.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 sig_type=std_logic lab=rtap}
C {lab_pin.sym} 1200 30 0 0 {name=l8 sig_type=std_logic lab=foot}
T {rbot 40k less the foot switch} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R8 w=0.5e-6 l=29.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 sig_type=std_logic lab=rtap}
C {lab_pin.sym} 1600 30 0 0 {name=l10 sig_type=std_logic lab=tap}
T {15k, keeps the legs' own capacitance off the tap} 1660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M1 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l11 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2020 -30 0 0 {name=l12 sig_type=std_logic lab=foot}
C {lab_pin.sym} 2020 0 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 30 0 0 {name=l14 sig_type=std_logic lab=vss}
T {opens the leg in power-down, ron far below rbot} 2060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 250 0 0 {name=C5 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 0 220 0 0 {name=l15 sig_type=std_logic lab=drain}
C {lab_pin.sym} 0 280 0 0 {name=l16 sig_type=std_logic lab=vss}
T {drain run to the divider} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 250 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 220 0 0 {name=l17 sig_type=std_logic lab=tap}
C {lab_pin.sym} 400 280 0 0 {name=l18 sig_type=std_logic lab=vss}
T {tap wire} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 250 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=l19 sig_type=std_logic lab=foot}
C {lab_pin.sym} 800 280 0 0 {name=l20 sig_type=std_logic lab=vss}
T {foot wire} 860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 250 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 220 0 0 {name=l21 sig_type=std_logic lab=rtap}
C {lab_pin.sym} 1200 280 0 0 {name=l22 sig_type=std_logic lab=vss}
T {resistive tap wire} 1260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 250 0 0 {name=l23 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 220 0 0 {name=l24 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 250 0 0 {name=l25 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 280 0 0 {name=l26 sig_type=std_logic lab=fdrn}
T {follower header, small drop} 1660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 250 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 220 0 0 {name=l27 sig_type=std_logic lab=fdrn}
C {lab_pin.sym} 2000 280 0 0 {name=l28 sig_type=std_logic lab=vss}
T {follower drain wire} 2060 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l29 sig_type=std_logic lab=tap}
C {lab_pin.sym} 20 470 0 0 {name=l30 sig_type=std_logic lab=fdrn}
C {lab_pin.sym} 20 500 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 530 0 0 {name=l32 sig_type=std_logic lab=hold}
T {peak follower, area for matching} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l33 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 470 0 0 {name=l34 sig_type=std_logic lab=hold}
C {lab_pin.sym} 420 500 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 530 0 0 {name=l36 sig_type=std_logic lab=vss}
T {weak clear, limits the follower current} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M5 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l37 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 470 0 0 {name=l38 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 500 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 530 0 0 {name=l40 sig_type=std_logic lab=vss}
T {discharge, one current unit} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l41 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 470 0 0 {name=l42 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1220 500 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 530 0 0 {name=l44 sig_type=std_logic lab=vss}
T {discharge, one current unit} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 500 0 0 {name=C3 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 470 0 0 {name=l45 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1600 530 0 0 {name=l46 sig_type=std_logic lab=vss}
T {hold, swamps the follower's gate coupling} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 500 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 470 0 0 {name=l47 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2000 530 0 0 {name=l48 sig_type=std_logic lab=vss}
T {hold wire} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=R6 w=0.5e-6 l=127.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 720 0 0 {name=l49 sig_type=std_logic lab=hold}
C {lab_pin.sym} 0 780 0 0 {name=l50 sig_type=std_logic lab=peak}
T {65k, ripple filter with the comparator's input} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 750 0 0 {name=M10 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l51 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 720 0 0 {name=l52 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 750 0 0 {name=l53 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 780 0 0 {name=l54 sig_type=std_logic lab=ltop}
T {ladder header, low ron, long for leakage} 460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 750 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 720 0 0 {name=l55 sig_type=std_logic lab=ltop}
C {lab_pin.sym} 800 780 0 0 {name=l56 sig_type=std_logic lab=vss}
T {ladder top wire} 860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 750 0 0 {name=R3 w=0.5e-6 l=75.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 720 0 0 {name=l57 sig_type=std_logic lab=ltop}
C {lab_pin.sym} 1200 780 0 0 {name=l58 sig_type=std_logic lab=vref}
T {ladder, vref at 0.808 vdd} 1260 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 750 0 0 {name=R4 w=0.5e-6 l=97.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 720 0 0 {name=l59 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1600 780 0 0 {name=l60 sig_type=std_logic lab=vref_low}
T {ladder, vref_low at 0.560 vdd} 1660 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 750 0 0 {name=R5 w=0.5e-6 l=220.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 720 0 0 {name=l61 sig_type=std_logic lab=vref_low}
C {lab_pin.sym} 2000 780 0 0 {name=l62 sig_type=std_logic lab=vss}
T {ladder, 200k in all} 2060 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l63 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 1030 0 0 {name=l64 sig_type=std_logic lab=vss}
T {vref wire} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1000 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l65 sig_type=std_logic lab=vref_low}
C {lab_pin.sym} 400 1030 0 0 {name=l66 sig_type=std_logic lab=vss}
T {vref_low wire} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l67 sig_type=std_logic lab=selb}
C {lab_pin.sym} 820 970 0 0 {name=l68 sig_type=std_logic lab=vref}
C {lab_pin.sym} 820 1000 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1030 0 0 {name=l70 sig_type=std_logic lab=vsel}
T {mux, drives a gate only} 860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l71 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1220 970 0 0 {name=l72 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1220 1000 0 0 {name=l73 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 1030 0 0 {name=l74 sig_type=std_logic lab=vsel}
T {mux, drives a gate only} 1260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1000 0 0 {name=l75 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1620 970 0 0 {name=l76 sig_type=std_logic lab=vref_low}
C {lab_pin.sym} 1620 1000 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1030 0 0 {name=l78 sig_type=std_logic lab=vsel}
T {mux, drives a gate only} 1660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1000 0 0 {name=l79 sig_type=std_logic lab=selb}
C {lab_pin.sym} 2020 970 0 0 {name=l80 sig_type=std_logic lab=vref_low}
C {lab_pin.sym} 2020 1000 0 0 {name=l81 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 2020 1030 0 0 {name=l82 sig_type=std_logic lab=vsel}
T {mux, drives a gate only} 2060 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1250 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l83 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 0 1280 0 0 {name=l84 sig_type=std_logic lab=vss}
T {mux output wire} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1250 0 0 {name=l85 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 420 1220 0 0 {name=l86 sig_type=std_logic lab=fdrn}
C {lab_pin.sym} 420 1250 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1280 0 0 {name=l88 sig_type=std_logic lab=rsrc}
T {replica of the peak follower} 460 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1250 0 0 {name=M16 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1250 0 0 {name=l89 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 1220 0 0 {name=l90 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 820 1250 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1280 0 0 {name=l92 sig_type=std_logic lab=vss}
T {replica current, five times the discharge} 860 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=M17 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1250 0 0 {name=l93 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 1220 0 0 {name=l94 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 1220 1250 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1280 0 0 {name=l96 sig_type=std_logic lab=vss}
T {replica current, five times the discharge} 1260 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1250 0 0 {name=M18 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1250 0 0 {name=l97 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 1220 0 0 {name=l98 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 1620 1250 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1280 0 0 {name=l100 sig_type=std_logic lab=vss}
T {replica current, five times the discharge} 1660 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1250 0 0 {name=M19 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1250 0 0 {name=l101 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2020 1220 0 0 {name=l102 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 2020 1250 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1280 0 0 {name=l104 sig_type=std_logic lab=vss}
T {replica current, five times the discharge} 2060 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M20 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l105 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 1470 0 0 {name=l106 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 20 1500 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1530 0 0 {name=l108 sig_type=std_logic lab=vss}
T {replica current, five times the discharge} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M21 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l109 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 1470 0 0 {name=l110 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 420 1500 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1530 0 0 {name=l112 sig_type=std_logic lab=vss}
T {replica current, five times the discharge} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M22 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l113 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 1470 0 0 {name=l114 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 820 1500 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1530 0 0 {name=l116 sig_type=std_logic lab=vss}
T {replica current, five times the discharge} 860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M23 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l117 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 1470 0 0 {name=l118 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 1220 1500 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1530 0 0 {name=l120 sig_type=std_logic lab=vss}
T {replica current, five times the discharge} 1260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M24 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l121 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 1470 0 0 {name=l122 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 1620 1500 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1530 0 0 {name=l124 sig_type=std_logic lab=vss}
T {replica current, five times the discharge} 1660 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=M25 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l125 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2020 1470 0 0 {name=l126 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 2020 1500 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1530 0 0 {name=l128 sig_type=std_logic lab=vss}
T {replica current, five times the discharge} 2060 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1750 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1720 0 0 {name=l129 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 0 1780 0 0 {name=l130 sig_type=std_logic lab=vss}
T {replica source wire} 60 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1750 0 0 {name=R7 w=0.5e-6 l=127.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1720 0 0 {name=l131 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 400 1780 0 0 {name=l132 sig_type=std_logic lab=ref}
T {same filter as the hold} 460 1790 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd_aux}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=drain}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=nbias}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=pd}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=pdb}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=rst}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=sel}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=selb}
C {opin.sym} -400 -30 0 0 {name=p10 lab=peak}
C {opin.sym} -400 0 0 0 {name=p11 lab=ref}
