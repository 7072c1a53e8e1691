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
T {cbot, k about 0.4 with the follower's gate} 460 40 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M1 l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l11 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 220 0 0 {name=l12 sig_type=std_logic lab=foot}
C {lab_pin.sym} 20 250 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l14 sig_type=std_logic lab=vss}
T {opens the leg in power-down, ron far below rbot} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 250 0 0 {name=C5 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 400 220 0 0 {name=l15 sig_type=std_logic lab=drain}
C {lab_pin.sym} 400 280 0 0 {name=l16 sig_type=std_logic lab=vss}
T {drain run to the divider} 460 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 250 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=l17 sig_type=std_logic lab=tap}
C {lab_pin.sym} 800 280 0 0 {name=l18 sig_type=std_logic lab=vss}
T {tap wire} 860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 250 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 220 0 0 {name=l19 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1200 280 0 0 {name=l20 sig_type=std_logic lab=vss}
T {foot wire} 1260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 250 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 220 0 0 {name=l21 sig_type=std_logic lab=rtap}
C {lab_pin.sym} 1600 280 0 0 {name=l22 sig_type=std_logic lab=vss}
T {resistive tap wire} 1660 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=M2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l23 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 470 0 0 {name=l24 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 500 0 0 {name=l25 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 530 0 0 {name=l26 sig_type=std_logic lab=fdrn}
T {follower header, carries both followers} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=C9 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 470 0 0 {name=l27 sig_type=std_logic lab=fdrn}
C {lab_pin.sym} 400 530 0 0 {name=l28 sig_type=std_logic lab=vss}
T {follower drain wire} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l29 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 470 0 0 {name=l30 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 500 0 0 {name=l31 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 530 0 0 {name=l32 sig_type=std_logic lab=clkb}
T {clock inverter, drives two switch gates} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l33 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 470 0 0 {name=l34 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 500 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 530 0 0 {name=l36 sig_type=std_logic lab=vss}
T {clock inverter} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=l37 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1620 470 0 0 {name=l38 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 500 0 0 {name=l39 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 530 0 0 {name=l40 sig_type=std_logic lab=rstb}
T {reset inverter} 1660 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l41 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 720 0 0 {name=l42 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 750 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l44 sig_type=std_logic lab=vss}
T {reset inverter} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 750 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 720 0 0 {name=l45 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 400 780 0 0 {name=l46 sig_type=std_logic lab=vss}
T {switch gate wire} 460 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 750 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 720 0 0 {name=l47 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 800 780 0 0 {name=l48 sig_type=std_logic lab=vss}
T {steering gate wire} 860 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=M7 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l49 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1220 720 0 0 {name=l50 sig_type=std_logic lab=fdrn}
C {lab_pin.sym} 1220 750 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l52 sig_type=std_logic lab=fs}
T {peak follower, short l keeps its gate load low for its strength, 2 um2 for matching} 1260 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=M8 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 750 0 0 {name=l53 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1620 720 0 0 {name=l54 sig_type=std_logic lab=dmid}
C {lab_pin.sym} 1620 750 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 780 0 0 {name=l56 sig_type=std_logic lab=vss}
T {discharge, about 2.5 uA, full acquisition in one cycle} 1660 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l57 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 970 0 0 {name=l58 sig_type=std_logic lab=fs}
C {lab_pin.sym} 20 1000 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1030 0 0 {name=l60 sig_type=std_logic lab=dmid}
T {discharge on the hold until the strobe} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l61 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 970 0 0 {name=l62 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 1000 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1030 0 0 {name=l64 sig_type=std_logic lab=dmid}
T {steers the discharge away at the strobe} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=M11 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l65 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 970 0 0 {name=l66 sig_type=std_logic lab=dmid2}
C {lab_pin.sym} 820 1000 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1030 0 0 {name=l68 sig_type=std_logic lab=vss}
T {extra discharge in reset, clears a higher previous peak} 860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l69 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1220 970 0 0 {name=l70 sig_type=std_logic lab=fs}
C {lab_pin.sym} 1220 1000 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1030 0 0 {name=l72 sig_type=std_logic lab=dmid2}
T {extra discharge on the hold in reset} 1260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1000 0 0 {name=l73 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1620 970 0 0 {name=l74 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 1000 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1030 0 0 {name=l76 sig_type=std_logic lab=dmid2}
T {steers it away outside reset} 1660 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1250 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1220 0 0 {name=l77 sig_type=std_logic lab=fs}
C {lab_pin.sym} 0 1280 0 0 {name=l78 sig_type=std_logic lab=vss}
T {150 ff, swamps the follower's overlap coupling} 60 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1250 0 0 {name=R6 w=0.5e-6 l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1220 0 0 {name=l79 sig_type=std_logic lab=fs}
C {lab_pin.sym} 400 1280 0 0 {name=l80 sig_type=std_logic lab=fsf}
T {25k, filters the 2.4 ghz ripple before the switch} 460 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1250 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1250 0 0 {name=l81 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 820 1220 0 0 {name=l82 sig_type=std_logic lab=fsf}
C {lab_pin.sym} 820 1250 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1280 0 0 {name=l84 sig_type=std_logic lab=peak}
T {hold switch, opens at the strobe, small for injection} 860 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1250 0 0 {name=C4 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1220 0 0 {name=l85 sig_type=std_logic lab=peak}
C {lab_pin.sym} 1200 1280 0 0 {name=l86 sig_type=std_logic lab=vss}
T {60 ff held value, large against the preamp's gate} 1260 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1250 0 0 {name=C12 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1220 0 0 {name=l87 sig_type=std_logic lab=fs}
C {lab_pin.sym} 1600 1280 0 0 {name=l88 sig_type=std_logic lab=vss}
T {follower source wire} 1660 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l89 sig_type=std_logic lab=fsf}
C {lab_pin.sym} 0 1530 0 0 {name=l90 sig_type=std_logic lab=vss}
T {filter wire} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1500 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l91 sig_type=std_logic lab=peak}
C {lab_pin.sym} 400 1530 0 0 {name=l92 sig_type=std_logic lab=vss}
T {hold wire} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1500 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l93 sig_type=std_logic lab=dmid}
C {lab_pin.sym} 800 1530 0 0 {name=l94 sig_type=std_logic lab=vss}
T {steering wire} 860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1500 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l95 sig_type=std_logic lab=dmid2}
C {lab_pin.sym} 1200 1530 0 0 {name=l96 sig_type=std_logic lab=vss}
T {steering wire} 1260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=M15 l=0.5u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l97 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1620 1470 0 0 {name=l98 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 1500 0 0 {name=l99 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 1530 0 0 {name=l100 sig_type=std_logic lab=ltop}
T {ladder header, low ron, long for leakage} 1660 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1750 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1720 0 0 {name=l101 sig_type=std_logic lab=ltop}
C {lab_pin.sym} 0 1780 0 0 {name=l102 sig_type=std_logic lab=vss}
T {ladder top wire} 60 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1750 0 0 {name=R3 w=0.5e-6 l=64.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1720 0 0 {name=l103 sig_type=std_logic lab=ltop}
C {lab_pin.sym} 400 1780 0 0 {name=l104 sig_type=std_logic lab=vref}
T {ladder, vref at 0.830 vdd} 460 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1750 0 0 {name=R4 w=0.5e-6 l=97.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1720 0 0 {name=l105 sig_type=std_logic lab=vref}
C {lab_pin.sym} 800 1780 0 0 {name=l106 sig_type=std_logic lab=vref_low}
T {ladder, vref_low at 0.575 vdd} 860 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1750 0 0 {name=R5 w=0.5e-6 l=220.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1720 0 0 {name=l107 sig_type=std_logic lab=vref_low}
C {lab_pin.sym} 1200 1780 0 0 {name=l108 sig_type=std_logic lab=vss}
T {ladder, 196k in all} 1260 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1750 0 0 {name=C18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1600 1720 0 0 {name=l109 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1600 1780 0 0 {name=l110 sig_type=std_logic lab=vss}
T {vref wire} 1660 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l111 sig_type=std_logic lab=vref_low}
C {lab_pin.sym} 0 2030 0 0 {name=l112 sig_type=std_logic lab=vss}
T {vref_low wire} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2000 0 0 {name=l113 sig_type=std_logic lab=selb}
C {lab_pin.sym} 420 1970 0 0 {name=l114 sig_type=std_logic lab=vref}
C {lab_pin.sym} 420 2000 0 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2030 0 0 {name=l116 sig_type=std_logic lab=vsel}
T {mux, drives a gate only} 460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2000 0 0 {name=l117 sig_type=std_logic lab=sel}
C {lab_pin.sym} 820 1970 0 0 {name=l118 sig_type=std_logic lab=vref}
C {lab_pin.sym} 820 2000 0 0 {name=l119 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 2030 0 0 {name=l120 sig_type=std_logic lab=vsel}
T {mux, drives a gate only} 860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2000 0 0 {name=l121 sig_type=std_logic lab=sel}
C {lab_pin.sym} 1220 1970 0 0 {name=l122 sig_type=std_logic lab=vref_low}
C {lab_pin.sym} 1220 2000 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2030 0 0 {name=l124 sig_type=std_logic lab=vsel}
T {mux, drives a gate only} 1260 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2000 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2000 0 0 {name=l125 sig_type=std_logic lab=selb}
C {lab_pin.sym} 1620 1970 0 0 {name=l126 sig_type=std_logic lab=vref_low}
C {lab_pin.sym} 1620 2000 0 0 {name=l127 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 2030 0 0 {name=l128 sig_type=std_logic lab=vsel}
T {mux, drives a gate only} 1660 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2250 0 0 {name=C20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2220 0 0 {name=l129 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 0 2280 0 0 {name=l130 sig_type=std_logic lab=vss}
T {mux output wire} 60 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2250 0 0 {name=M20 l=0.25u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2250 0 0 {name=l131 sig_type=std_logic lab=vsel}
C {lab_pin.sym} 420 2220 0 0 {name=l132 sig_type=std_logic lab=fdrn}
C {lab_pin.sym} 420 2250 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2280 0 0 {name=l134 sig_type=std_logic lab=rs}
T {replica of the peak follower} 460 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2250 0 0 {name=M21 l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2250 0 0 {name=l135 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 2220 0 0 {name=l136 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 820 2250 0 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2280 0 0 {name=l138 sig_type=std_logic lab=vss}
T {five times the discharge, its extra vgs tracks the follower's dynamic error} 860 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2250 0 0 {name=M22 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 2250 0 0 {name=l139 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 2220 0 0 {name=l140 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1220 2250 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2280 0 0 {name=l142 sig_type=std_logic lab=rmid}
T {discharge on the replica until the strobe} 1260 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2250 0 0 {name=M23 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2250 0 0 {name=l143 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1620 2220 0 0 {name=l144 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 2250 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2280 0 0 {name=l146 sig_type=std_logic lab=rmid}
T {steers it away at the strobe} 1660 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=M24 l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2500 0 0 {name=l147 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 2470 0 0 {name=l148 sig_type=std_logic lab=rmid2}
C {lab_pin.sym} 20 2500 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2530 0 0 {name=l150 sig_type=std_logic lab=vss}
T {extra discharge in reset, five times the hold's} 60 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2500 0 0 {name=M25 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2500 0 0 {name=l151 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 2470 0 0 {name=l152 sig_type=std_logic lab=rs}
C {lab_pin.sym} 420 2500 0 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2530 0 0 {name=l154 sig_type=std_logic lab=rmid2}
T {extra discharge on the replica in reset} 460 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2500 0 0 {name=M26 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 2500 0 0 {name=l155 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 820 2470 0 0 {name=l156 sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 2500 0 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2530 0 0 {name=l158 sig_type=std_logic lab=rmid2}
T {steers it away outside reset} 860 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2500 0 0 {name=C21 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2470 0 0 {name=l159 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1200 2530 0 0 {name=l160 sig_type=std_logic lab=vss}
T {same as the hold side} 1260 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2500 0 0 {name=R7 w=0.5e-6 l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2470 0 0 {name=l161 sig_type=std_logic lab=rs}
C {lab_pin.sym} 1600 2530 0 0 {name=l162 sig_type=std_logic lab=rsf}
T {same filter as the hold side} 1660 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2750 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2750 0 0 {name=l163 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 2720 0 0 {name=l164 sig_type=std_logic lab=rsf}
C {lab_pin.sym} 20 2750 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2780 0 0 {name=l166 sig_type=std_logic lab=ref}
T {same switch as the hold side, cancels its injection} 60 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2750 0 0 {name=C22 model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2720 0 0 {name=l167 sig_type=std_logic lab=ref}
C {lab_pin.sym} 400 2780 0 0 {name=l168 sig_type=std_logic lab=vss}
T {same held value as the hold side} 460 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2750 0 0 {name=C23 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 2720 0 0 {name=l169 sig_type=std_logic lab=rs}
C {lab_pin.sym} 800 2780 0 0 {name=l170 sig_type=std_logic lab=vss}
T {replica source wire} 860 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2750 0 0 {name=C24 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 2720 0 0 {name=l171 sig_type=std_logic lab=rsf}
C {lab_pin.sym} 1200 2780 0 0 {name=l172 sig_type=std_logic lab=vss}
T {filter wire} 1260 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2750 0 0 {name=C25 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 2720 0 0 {name=l173 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1600 2780 0 0 {name=l174 sig_type=std_logic lab=vss}
T {reference wire} 1660 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=C26 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l175 sig_type=std_logic lab=rmid}
C {lab_pin.sym} 0 3030 0 0 {name=l176 sig_type=std_logic lab=vss}
T {steering wire} 60 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 3000 0 0 {name=C27 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 2970 0 0 {name=l177 sig_type=std_logic lab=rmid2}
C {lab_pin.sym} 400 3030 0 0 {name=l178 sig_type=std_logic lab=vss}
T {steering wire} 460 3040 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd_aux}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=drain}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=nbias}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=pd}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=pdb}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=rst}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=clk}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=sel}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=selb}
C {opin.sym} -400 0 0 0 {name=p11 lab=peak}
C {opin.sym} -400 30 0 0 {name=p12 lab=ref}
