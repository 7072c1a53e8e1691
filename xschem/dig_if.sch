v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {pd buffers} -40 -900 0 0 0.3 0.3 {}
T {power-down delay} 1160 -900 0 0 0.3 0.3 {}
T {drv_off = pd or pdd} -40 -500 0 0 0.3 0.3 {}
T {bank_en = not (pd and pdd)} 1160 -500 0 0 0.3 0.3 {}
T {bank gates 0 and 1} -40 -100 0 0 0.3 0.3 {}
T {bank gates 2 and 3} -40 300 0 0 0.3 0.3 {}
T {detector controls} -40 700 0 0 0.3 0.3 {}
T {comparator clock and output} -40 1100 0 0 0.3 0.3 {}
T {wire loads} 2560 -900 0 0 0.3 0.3 {}
T {light load on pd} 60 -650 0 0 0.2 0.2 {}
T {long l against leakage} 60 -810 0 0 0.2 0.2 {}
T {drives the power-down nets} 460 -650 0 0 0.2 0.2 {}
T {twice n, long l against leakage} 460 -810 0 0 0.2 0.2 {}
T {drives the power-down nets} 860 -650 0 0 0.2 0.2 {}
T {twice n, long l against leakage} 860 -810 0 0 0.2 0.2 {}
T {64 kohm, about 10 ns with c1} 1260 -810 0 0 0.2 0.2 {}
T {216 ff of the delay} 1260 -650 0 0 0.2 0.2 {}
T {restores the slow edge} 1660 -650 0 0 0.2 0.2 {}
T {long l, little crowbar current} 1660 -810 0 0 0.2 0.2 {}
T {two gate loads} 2060 -650 0 0 0.2 0.2 {}
T {twice n, long l against leakage} 2060 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -640 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -640 0 0 {name=l1g sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -670 0 0 {name=l1d sig_type=std_logic lab=pd_bar}
C {lab_pin.sym} 20 -640 0 0 {name=l1b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -610 0 0 {name=l1s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=M2 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -800 0 0 {name=l2g sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -830 0 0 {name=l2s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 -800 0 0 {name=l2b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 -770 0 0 {name=l2d sig_type=std_logic lab=pd_bar}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -640 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -640 0 0 {name=l3g sig_type=std_logic lab=pd_bar}
C {lab_pin.sym} 420 -670 0 0 {name=l3d sig_type=std_logic lab=pdi}
C {lab_pin.sym} 420 -640 0 0 {name=l3b sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -610 0 0 {name=l3s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -800 0 0 {name=M4 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -800 0 0 {name=l4g sig_type=std_logic lab=pd_bar}
C {lab_pin.sym} 420 -830 0 0 {name=l4s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 -800 0 0 {name=l4b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 -770 0 0 {name=l4d sig_type=std_logic lab=pdi}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -640 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -640 0 0 {name=l5g sig_type=std_logic lab=pdi}
C {lab_pin.sym} 820 -670 0 0 {name=l5d sig_type=std_logic lab=pdbi}
C {lab_pin.sym} 820 -640 0 0 {name=l5b sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -610 0 0 {name=l5s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=M6 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -800 0 0 {name=l6g sig_type=std_logic lab=pdi}
C {lab_pin.sym} 820 -830 0 0 {name=l6s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 -800 0 0 {name=l6b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 -770 0 0 {name=l6d sig_type=std_logic lab=pdbi}
C {sg13g2_pr/rppd.sym} 1200 -800 0 0 {name=R1 w=0.5e-6 l=125e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -830 0 0 {name=lr1p sig_type=std_logic lab=pdi}
C {lab_pin.sym} 1200 -770 0 0 {name=lr1m sig_type=std_logic lab=pd_slow}
C {sg13g2_pr/cap_cmim.sym} 1200 -640 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -670 0 0 {name=lc1t sig_type=std_logic lab=pd_slow}
C {lab_pin.sym} 1200 -610 0 0 {name=lc1b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -640 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -640 0 0 {name=l7g sig_type=std_logic lab=pd_slow}
C {lab_pin.sym} 1620 -670 0 0 {name=l7d sig_type=std_logic lab=pdd_bar}
C {lab_pin.sym} 1620 -640 0 0 {name=l7b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -610 0 0 {name=l7s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -800 0 0 {name=M8 l=0.35u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -800 0 0 {name=l8g sig_type=std_logic lab=pd_slow}
C {lab_pin.sym} 1620 -830 0 0 {name=l8s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 -800 0 0 {name=l8b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 -770 0 0 {name=l8d sig_type=std_logic lab=pdd_bar}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -640 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -640 0 0 {name=l9g sig_type=std_logic lab=pdd_bar}
C {lab_pin.sym} 2020 -670 0 0 {name=l9d sig_type=std_logic lab=pdd}
C {lab_pin.sym} 2020 -640 0 0 {name=l9b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -610 0 0 {name=l9s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -800 0 0 {name=M10 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -800 0 0 {name=l10g sig_type=std_logic lab=pdd_bar}
C {lab_pin.sym} 2020 -830 0 0 {name=l10s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 2020 -800 0 0 {name=l10b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 2020 -770 0 0 {name=l10d sig_type=std_logic lab=pdd}
T {small, delay uncritical} 60 -250 0 0 0.2 0.2 {}
T {small, delay uncritical} 460 -250 0 0 0.2 0.2 {}
T {stacked, twice the inverter's} 60 -410 0 0 0.2 0.2 {}
T {stacked, twice the inverter's} 460 -410 0 0 0.2 0.2 {}
T {first stage of the taper} 860 -250 0 0 0.2 0.2 {}
T {twice n, long l against leakage} 860 -410 0 0 0.2 0.2 {}
T {stacked, four gate loads} 1260 -250 0 0 0.2 0.2 {}
T {stacked, four gate loads} 1660 -250 0 0 0.2 0.2 {}
T {long l against leakage} 1260 -410 0 0 0.2 0.2 {}
T {long l against leakage} 1660 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -240 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -240 0 0 {name=l11g sig_type=std_logic lab=pdi}
C {lab_pin.sym} 20 -270 0 0 {name=l11d sig_type=std_logic lab=drv_off_bar}
C {lab_pin.sym} 20 -240 0 0 {name=l11b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -210 0 0 {name=l11s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -240 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -240 0 0 {name=l12g sig_type=std_logic lab=pdd}
C {lab_pin.sym} 420 -270 0 0 {name=l12d sig_type=std_logic lab=drv_off_bar}
C {lab_pin.sym} 420 -240 0 0 {name=l12b sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -210 0 0 {name=l12s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M13 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l13g sig_type=std_logic lab=pdi}
C {lab_pin.sym} 20 -430 0 0 {name=l13s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 -400 0 0 {name=l13b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 -370 0 0 {name=l13d sig_type=std_logic lab=off_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M14 l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l14g sig_type=std_logic lab=pdd}
C {lab_pin.sym} 420 -430 0 0 {name=l14s sig_type=std_logic lab=off_mid}
C {lab_pin.sym} 420 -400 0 0 {name=l14b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 -370 0 0 {name=l14d sig_type=std_logic lab=drv_off_bar}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -240 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -240 0 0 {name=l15g sig_type=std_logic lab=drv_off_bar}
C {lab_pin.sym} 820 -270 0 0 {name=l15d sig_type=std_logic lab=drv_off_1}
C {lab_pin.sym} 820 -240 0 0 {name=l15b sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -210 0 0 {name=l15s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M16 l=0.25u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l16g sig_type=std_logic lab=drv_off_bar}
C {lab_pin.sym} 820 -430 0 0 {name=l16s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 -400 0 0 {name=l16b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 -370 0 0 {name=l16d sig_type=std_logic lab=drv_off_1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -240 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -240 0 0 {name=l17g sig_type=std_logic lab=pdi}
C {lab_pin.sym} 1220 -270 0 0 {name=l17d sig_type=std_logic lab=bank_en}
C {lab_pin.sym} 1220 -240 0 0 {name=l17b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -210 0 0 {name=l17s sig_type=std_logic lab=en_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -240 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -240 0 0 {name=l18g sig_type=std_logic lab=pdd}
C {lab_pin.sym} 1620 -270 0 0 {name=l18d sig_type=std_logic lab=en_mid}
C {lab_pin.sym} 1620 -240 0 0 {name=l18b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -210 0 0 {name=l18s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M19 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -400 0 0 {name=l19g sig_type=std_logic lab=pdi}
C {lab_pin.sym} 1220 -430 0 0 {name=l19s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 -400 0 0 {name=l19b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 -370 0 0 {name=l19d sig_type=std_logic lab=bank_en}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=M20 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -400 0 0 {name=l20g sig_type=std_logic lab=pdd}
C {lab_pin.sym} 1620 -430 0 0 {name=l20s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 -400 0 0 {name=l20b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 -370 0 0 {name=l20d sig_type=std_logic lab=bank_en}
T {stacked, small final stage} 60 150 0 0 0.2 0.2 {}
T {stacked, small final stage} 460 150 0 0 0.2 0.2 {}
T {long l against leakage} 60 -10 0 0 0.2 0.2 {}
T {long l against leakage} 460 -10 0 0 0.2 0.2 {}
T {0.25 pf bank gate, fall uncritical} 860 150 0 0 0.2 0.2 {}
T {0.25 pf bank gate in about 3 ns} 860 -10 0 0 0.2 0.2 {}
T {stacked, small final stage} 1260 150 0 0 0.2 0.2 {}
T {stacked, small final stage} 1660 150 0 0 0.2 0.2 {}
T {long l against leakage} 1260 -10 0 0 0.2 0.2 {}
T {long l against leakage} 1660 -10 0 0 0.2 0.2 {}
T {0.5 pf bank gate, fall uncritical} 2060 150 0 0 0.2 0.2 {}
T {0.5 pf bank gate in about 3 ns} 2060 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l21g sig_type=std_logic lab=code0}
C {lab_pin.sym} 20 130 0 0 {name=l21d sig_type=std_logic lab=b0_bar}
C {lab_pin.sym} 20 160 0 0 {name=l21b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 190 0 0 {name=l21s sig_type=std_logic lab=b0_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 160 0 0 {name=l22g sig_type=std_logic lab=bank_en}
C {lab_pin.sym} 420 130 0 0 {name=l22d sig_type=std_logic lab=b0_mid}
C {lab_pin.sym} 420 160 0 0 {name=l22b sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 190 0 0 {name=l22s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M23 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l23g sig_type=std_logic lab=code0}
C {lab_pin.sym} 20 -30 0 0 {name=l23s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 0 0 0 {name=l23b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 30 0 0 {name=l23d sig_type=std_logic lab=b0_bar}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M24 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l24g sig_type=std_logic lab=bank_en}
C {lab_pin.sym} 420 -30 0 0 {name=l24s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 0 0 0 {name=l24b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 30 0 0 {name=l24d sig_type=std_logic lab=b0_bar}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=M25 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 160 0 0 {name=l25g sig_type=std_logic lab=b0_bar}
C {lab_pin.sym} 820 130 0 0 {name=l25d sig_type=std_logic lab=b0}
C {lab_pin.sym} 820 160 0 0 {name=l25b sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 190 0 0 {name=l25s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M26 l=0.25u w=1.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l26g sig_type=std_logic lab=b0_bar}
C {lab_pin.sym} 820 -30 0 0 {name=l26s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 0 0 0 {name=l26b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 30 0 0 {name=l26d sig_type=std_logic lab=b0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 160 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 160 0 0 {name=l27g sig_type=std_logic lab=code1}
C {lab_pin.sym} 1220 130 0 0 {name=l27d sig_type=std_logic lab=b1_bar}
C {lab_pin.sym} 1220 160 0 0 {name=l27b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 190 0 0 {name=l27s sig_type=std_logic lab=b1_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 160 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 160 0 0 {name=l28g sig_type=std_logic lab=bank_en}
C {lab_pin.sym} 1620 130 0 0 {name=l28d sig_type=std_logic lab=b1_mid}
C {lab_pin.sym} 1620 160 0 0 {name=l28b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 190 0 0 {name=l28s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M29 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l29g sig_type=std_logic lab=code1}
C {lab_pin.sym} 1220 -30 0 0 {name=l29s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 0 0 0 {name=l29b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 30 0 0 {name=l29d sig_type=std_logic lab=b1_bar}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M30 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l30g sig_type=std_logic lab=bank_en}
C {lab_pin.sym} 1620 -30 0 0 {name=l30s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 0 0 0 {name=l30b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 30 0 0 {name=l30d sig_type=std_logic lab=b1_bar}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 160 0 0 {name=M31 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 160 0 0 {name=l31g sig_type=std_logic lab=b1_bar}
C {lab_pin.sym} 2020 130 0 0 {name=l31d sig_type=std_logic lab=b1}
C {lab_pin.sym} 2020 160 0 0 {name=l31b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 190 0 0 {name=l31s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M32 l=0.25u w=2.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l32g sig_type=std_logic lab=b1_bar}
C {lab_pin.sym} 2020 -30 0 0 {name=l32s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 2020 0 0 0 {name=l32b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 2020 30 0 0 {name=l32d sig_type=std_logic lab=b1}
T {stacked, small final stage} 60 550 0 0 0.2 0.2 {}
T {stacked, small final stage} 460 550 0 0 0.2 0.2 {}
T {long l against leakage} 60 390 0 0 0.2 0.2 {}
T {long l against leakage} 460 390 0 0 0.2 0.2 {}
T {1 pf bank gate, fall uncritical} 860 550 0 0 0.2 0.2 {}
T {1 pf bank gate in about 3 ns} 860 390 0 0 0.2 0.2 {}
T {stacked, drives the widest stage} 1260 550 0 0 0.2 0.2 {}
T {stacked, drives the widest stage} 1660 550 0 0 0.2 0.2 {}
T {long l against leakage} 1260 390 0 0 0.2 0.2 {}
T {long l against leakage} 1660 390 0 0 0.2 0.2 {}
T {2 pf bank gate, fall uncritical} 2060 550 0 0 0.2 0.2 {}
T {2 pf bank gate in 2.2 to 3.8 ns} 2060 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 560 0 0 {name=l33g sig_type=std_logic lab=code2}
C {lab_pin.sym} 20 530 0 0 {name=l33d sig_type=std_logic lab=b2_bar}
C {lab_pin.sym} 20 560 0 0 {name=l33b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 590 0 0 {name=l33s sig_type=std_logic lab=b2_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 560 0 0 {name=l34g sig_type=std_logic lab=bank_en}
C {lab_pin.sym} 420 530 0 0 {name=l34d sig_type=std_logic lab=b2_mid}
C {lab_pin.sym} 420 560 0 0 {name=l34b sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 590 0 0 {name=l34s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M35 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l35g sig_type=std_logic lab=code2}
C {lab_pin.sym} 20 370 0 0 {name=l35s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 400 0 0 {name=l35b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 430 0 0 {name=l35d sig_type=std_logic lab=b2_bar}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M36 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l36g sig_type=std_logic lab=bank_en}
C {lab_pin.sym} 420 370 0 0 {name=l36s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 400 0 0 {name=l36b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 430 0 0 {name=l36d sig_type=std_logic lab=b2_bar}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 0 {name=M37 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 560 0 0 {name=l37g sig_type=std_logic lab=b2_bar}
C {lab_pin.sym} 820 530 0 0 {name=l37d sig_type=std_logic lab=b2}
C {lab_pin.sym} 820 560 0 0 {name=l37b sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 590 0 0 {name=l37s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M38 l=0.25u w=5.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l38g sig_type=std_logic lab=b2_bar}
C {lab_pin.sym} 820 370 0 0 {name=l38s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 400 0 0 {name=l38b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 430 0 0 {name=l38d sig_type=std_logic lab=b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 560 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 560 0 0 {name=l39g sig_type=std_logic lab=code3}
C {lab_pin.sym} 1220 530 0 0 {name=l39d sig_type=std_logic lab=b3_bar}
C {lab_pin.sym} 1220 560 0 0 {name=l39b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 590 0 0 {name=l39s sig_type=std_logic lab=b3_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 560 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 560 0 0 {name=l40g sig_type=std_logic lab=bank_en}
C {lab_pin.sym} 1620 530 0 0 {name=l40d sig_type=std_logic lab=b3_mid}
C {lab_pin.sym} 1620 560 0 0 {name=l40b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 590 0 0 {name=l40s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M41 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l41g sig_type=std_logic lab=code3}
C {lab_pin.sym} 1220 370 0 0 {name=l41s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 400 0 0 {name=l41b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 430 0 0 {name=l41d sig_type=std_logic lab=b3_bar}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=M42 l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l42g sig_type=std_logic lab=bank_en}
C {lab_pin.sym} 1620 370 0 0 {name=l42s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 400 0 0 {name=l42b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 430 0 0 {name=l42d sig_type=std_logic lab=b3_bar}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 560 0 0 {name=M43 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 560 0 0 {name=l43g sig_type=std_logic lab=b3_bar}
C {lab_pin.sym} 2020 530 0 0 {name=l43d sig_type=std_logic lab=b3}
C {lab_pin.sym} 2020 560 0 0 {name=l43b sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 590 0 0 {name=l43s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=M44 l=0.25u w=10.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 400 0 0 {name=l44g sig_type=std_logic lab=b3_bar}
C {lab_pin.sym} 2020 370 0 0 {name=l44s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 2020 400 0 0 {name=l44b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 2020 430 0 0 {name=l44d sig_type=std_logic lab=b3}
T {light load on the logic} 60 950 0 0 0.2 0.2 {}
T {twice n} 60 790 0 0 0.2 0.2 {}
T {hold reset switch gate} 460 950 0 0 0.2 0.2 {}
T {twice n} 460 790 0 0 0.2 0.2 {}
T {light load on the logic} 860 950 0 0 0.2 0.2 {}
T {twice n} 860 790 0 0 0.2 0.2 {}
T {reference select gates} 1260 950 0 0 0.2 0.2 {}
T {twice n} 1260 790 0 0 0.2 0.2 {}
T {reference select gates} 1660 950 0 0 0.2 0.2 {}
T {twice n} 1660 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 960 0 0 {name=l45g sig_type=std_logic lab=det_rst}
C {lab_pin.sym} 20 930 0 0 {name=l45d sig_type=std_logic lab=rst_bar}
C {lab_pin.sym} 20 960 0 0 {name=l45b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 990 0 0 {name=l45s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l46g sig_type=std_logic lab=det_rst}
C {lab_pin.sym} 20 770 0 0 {name=l46s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 800 0 0 {name=l46b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 830 0 0 {name=l46d sig_type=std_logic lab=rst_bar}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 960 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 960 0 0 {name=l47g sig_type=std_logic lab=rst_bar}
C {lab_pin.sym} 420 930 0 0 {name=l47d sig_type=std_logic lab=rst_i}
C {lab_pin.sym} 420 960 0 0 {name=l47b sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 990 0 0 {name=l47s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l48g sig_type=std_logic lab=rst_bar}
C {lab_pin.sym} 420 770 0 0 {name=l48s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 800 0 0 {name=l48b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 830 0 0 {name=l48d sig_type=std_logic lab=rst_i}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 960 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 960 0 0 {name=l49g sig_type=std_logic lab=ref_sel}
C {lab_pin.sym} 820 930 0 0 {name=l49d sig_type=std_logic lab=sel_bar}
C {lab_pin.sym} 820 960 0 0 {name=l49b sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 990 0 0 {name=l49s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l50g sig_type=std_logic lab=ref_sel}
C {lab_pin.sym} 820 770 0 0 {name=l50s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 800 0 0 {name=l50b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 830 0 0 {name=l50d sig_type=std_logic lab=sel_bar}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 960 0 0 {name=M51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 960 0 0 {name=l51g sig_type=std_logic lab=sel_bar}
C {lab_pin.sym} 1220 930 0 0 {name=l51d sig_type=std_logic lab=sel_i}
C {lab_pin.sym} 1220 960 0 0 {name=l51b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 990 0 0 {name=l51s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l52g sig_type=std_logic lab=sel_bar}
C {lab_pin.sym} 1220 770 0 0 {name=l52s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 800 0 0 {name=l52b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 830 0 0 {name=l52d sig_type=std_logic lab=sel_i}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 960 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 960 0 0 {name=l53g sig_type=std_logic lab=sel_i}
C {lab_pin.sym} 1620 930 0 0 {name=l53d sig_type=std_logic lab=selb_i}
C {lab_pin.sym} 1620 960 0 0 {name=l53b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 990 0 0 {name=l53s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 800 0 0 {name=l54g sig_type=std_logic lab=sel_i}
C {lab_pin.sym} 1620 770 0 0 {name=l54s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 800 0 0 {name=l54b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1620 830 0 0 {name=l54d sig_type=std_logic lab=selb_i}
T {light load on the logic} 60 1350 0 0 0.2 0.2 {}
T {twice n} 60 1190 0 0 0.2 0.2 {}
T {latch clock in under 100 ps} 460 1350 0 0 0.2 0.2 {}
T {twice n} 460 1190 0 0 0.2 0.2 {}
T {light load on the sr latch} 860 1350 0 0 0.2 0.2 {}
T {twice n} 860 1190 0 0 0.2 0.2 {}
T {wire to the logic} 1260 1350 0 0 0.2 0.2 {}
T {twice n} 1260 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1360 0 0 {name=l55g sig_type=std_logic lab=cmp_clk}
C {lab_pin.sym} 20 1330 0 0 {name=l55d sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 20 1360 0 0 {name=l55b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1390 0 0 {name=l55s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l56g sig_type=std_logic lab=cmp_clk}
C {lab_pin.sym} 20 1170 0 0 {name=l56s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 1200 0 0 {name=l56b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 20 1230 0 0 {name=l56d sig_type=std_logic lab=clk_bar}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1360 0 0 {name=M57 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1360 0 0 {name=l57g sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 420 1330 0 0 {name=l57d sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 420 1360 0 0 {name=l57b sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1390 0 0 {name=l57s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M58 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l58g sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 420 1170 0 0 {name=l58s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 1200 0 0 {name=l58b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 420 1230 0 0 {name=l58d sig_type=std_logic lab=clk_i}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1360 0 0 {name=M59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1360 0 0 {name=l59g sig_type=std_logic lab=cmp_in}
C {lab_pin.sym} 820 1330 0 0 {name=l59d sig_type=std_logic lab=cmp_bar}
C {lab_pin.sym} 820 1360 0 0 {name=l59b sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1390 0 0 {name=l59s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l60g sig_type=std_logic lab=cmp_in}
C {lab_pin.sym} 820 1170 0 0 {name=l60s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 1200 0 0 {name=l60b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 820 1230 0 0 {name=l60d sig_type=std_logic lab=cmp_bar}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1360 0 0 {name=M61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1360 0 0 {name=l61g sig_type=std_logic lab=cmp_bar}
C {lab_pin.sym} 1220 1330 0 0 {name=l61d sig_type=std_logic lab=cmp_out}
C {lab_pin.sym} 1220 1360 0 0 {name=l61b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1390 0 0 {name=l61s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l62g sig_type=std_logic lab=cmp_bar}
C {lab_pin.sym} 1220 1170 0 0 {name=l62s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 1200 0 0 {name=l62b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 1220 1230 0 0 {name=l62d sig_type=std_logic lab=cmp_out}
C {sg13g2_pr/cap_cpara.sym} 2600 -800 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 -830 0 0 {name=lc2t sig_type=std_logic lab=pd_bar}
C {lab_pin.sym} 2600 -770 0 0 {name=lc2b sig_type=std_logic lab=vss}
T {short local wire} 2660 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 -680 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 -710 0 0 {name=lc3t sig_type=std_logic lab=pdi}
C {lab_pin.sym} 2600 -650 0 0 {name=lc3b sig_type=std_logic lab=vss}
T {runs to bias and detector} 2660 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 -560 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 -590 0 0 {name=lc4t sig_type=std_logic lab=pdbi}
C {lab_pin.sym} 2600 -530 0 0 {name=lc4b sig_type=std_logic lab=vss}
T {runs to bias and detector} 2660 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 -440 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 -470 0 0 {name=lc5t sig_type=std_logic lab=pd_slow}
C {lab_pin.sym} 2600 -410 0 0 {name=lc5b sig_type=std_logic lab=vss}
T {along the resistor} 2660 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 -320 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 -350 0 0 {name=lc6t sig_type=std_logic lab=pdd_bar}
C {lab_pin.sym} 2600 -290 0 0 {name=lc6b sig_type=std_logic lab=vss}
T {short local wire} 2660 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 -200 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 -230 0 0 {name=lc7t sig_type=std_logic lab=pdd}
C {lab_pin.sym} 2600 -170 0 0 {name=lc7b sig_type=std_logic lab=vss}
T {short local wire} 2660 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 -80 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 -110 0 0 {name=lc8t sig_type=std_logic lab=drv_off_bar}
C {lab_pin.sym} 2600 -50 0 0 {name=lc8b sig_type=std_logic lab=vss}
T {short local wire} 2660 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 40 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 10 0 0 {name=lc9t sig_type=std_logic lab=drv_off}
C {lab_pin.sym} 2600 70 0 0 {name=lc9b sig_type=std_logic lab=vss}
T {long wire to the driver} 2660 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 160 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2600 130 0 0 {name=lc10t sig_type=std_logic lab=bank_en}
C {lab_pin.sym} 2600 190 0 0 {name=lc10b sig_type=std_logic lab=vss}
T {across the four bank drivers} 2660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 280 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 250 0 0 {name=lc11t sig_type=std_logic lab=b0_bar}
C {lab_pin.sym} 2600 310 0 0 {name=lc11b sig_type=std_logic lab=vss}
T {short local wire} 2660 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 400 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 370 0 0 {name=lc12t sig_type=std_logic lab=b1_bar}
C {lab_pin.sym} 2600 430 0 0 {name=lc12b sig_type=std_logic lab=vss}
T {short local wire} 2660 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 520 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 490 0 0 {name=lc13t sig_type=std_logic lab=b2_bar}
C {lab_pin.sym} 2600 550 0 0 {name=lc13b sig_type=std_logic lab=vss}
T {short local wire} 2660 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 640 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2600 610 0 0 {name=lc14t sig_type=std_logic lab=b3_bar}
C {lab_pin.sym} 2600 670 0 0 {name=lc14b sig_type=std_logic lab=vss}
T {wide final stage} 2660 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 760 0 0 {name=C15 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 730 0 0 {name=lc15t sig_type=std_logic lab=b0}
C {lab_pin.sym} 2600 790 0 0 {name=lc15b sig_type=std_logic lab=vss}
T {long wire to the bank} 2660 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 880 0 0 {name=C16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 850 0 0 {name=lc16t sig_type=std_logic lab=b1}
C {lab_pin.sym} 2600 910 0 0 {name=lc16b sig_type=std_logic lab=vss}
T {long wire to the bank} 2660 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1000 0 0 {name=C17 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 970 0 0 {name=lc17t sig_type=std_logic lab=b2}
C {lab_pin.sym} 2600 1030 0 0 {name=lc17b sig_type=std_logic lab=vss}
T {long wire to the bank} 2660 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1120 0 0 {name=C18 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 1090 0 0 {name=lc18t sig_type=std_logic lab=b3}
C {lab_pin.sym} 2600 1150 0 0 {name=lc18b sig_type=std_logic lab=vss}
T {long wire to the bank} 2660 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1240 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 1210 0 0 {name=lc19t sig_type=std_logic lab=rst_bar}
C {lab_pin.sym} 2600 1270 0 0 {name=lc19b sig_type=std_logic lab=vss}
T {short local wire} 2660 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1360 0 0 {name=C20 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 1330 0 0 {name=lc20t sig_type=std_logic lab=rst_i}
C {lab_pin.sym} 2600 1390 0 0 {name=lc20b sig_type=std_logic lab=vss}
T {wire to the detector} 2660 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1480 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 1450 0 0 {name=lc21t sig_type=std_logic lab=sel_bar}
C {lab_pin.sym} 2600 1510 0 0 {name=lc21b sig_type=std_logic lab=vss}
T {short local wire} 2660 1470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1600 0 0 {name=C22 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 1570 0 0 {name=lc22t sig_type=std_logic lab=sel_i}
C {lab_pin.sym} 2600 1630 0 0 {name=lc22b sig_type=std_logic lab=vss}
T {wire to the detector} 2660 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1720 0 0 {name=C23 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 1690 0 0 {name=lc23t sig_type=std_logic lab=selb_i}
C {lab_pin.sym} 2600 1750 0 0 {name=lc23b sig_type=std_logic lab=vss}
T {wire to the detector} 2660 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1840 0 0 {name=C24 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 1810 0 0 {name=lc24t sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 2600 1870 0 0 {name=lc24b sig_type=std_logic lab=vss}
T {short local wire} 2660 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 1960 0 0 {name=C25 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2600 1930 0 0 {name=lc25t sig_type=std_logic lab=clk_i}
C {lab_pin.sym} 2600 1990 0 0 {name=lc25b sig_type=std_logic lab=vss}
T {wire to the comparator} 2660 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 2080 0 0 {name=C26 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 2050 0 0 {name=lc26t sig_type=std_logic lab=cmp_bar}
C {lab_pin.sym} 2600 2110 0 0 {name=lc26b sig_type=std_logic lab=vss}
T {short local wire} 2660 2070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 2200 0 0 {name=C27 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2600 2170 0 0 {name=lc27t sig_type=std_logic lab=cmp_out}
C {lab_pin.sym} 2600 2230 0 0 {name=lc27b sig_type=std_logic lab=vss}
T {long wire to the logic} 2660 2190 0 0 0.2 0.2 {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vdd_aux}
C {iopin.sym} -600 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -740 0 0 {name=p3 lab=pd}
C {ipin.sym} -600 -710 0 0 {name=p4 lab=code0}
C {ipin.sym} -600 -680 0 0 {name=p5 lab=code1}
C {ipin.sym} -600 -650 0 0 {name=p6 lab=code2}
C {ipin.sym} -600 -620 0 0 {name=p7 lab=code3}
C {ipin.sym} -600 -590 0 0 {name=p8 lab=det_rst}
C {ipin.sym} -600 -560 0 0 {name=p9 lab=ref_sel}
C {ipin.sym} -600 -530 0 0 {name=p10 lab=cmp_clk}
C {ipin.sym} -600 -500 0 0 {name=p11 lab=cmp_in}
C {opin.sym} -600 -470 0 0 {name=p12 lab=pdi}
C {opin.sym} -600 -440 0 0 {name=p13 lab=pdbi}
C {opin.sym} -600 -410 0 0 {name=p14 lab=drv_off}
C {opin.sym} -600 -380 0 0 {name=p15 lab=b0}
C {opin.sym} -600 -350 0 0 {name=p16 lab=b1}
C {opin.sym} -600 -320 0 0 {name=p17 lab=b2}
C {opin.sym} -600 -290 0 0 {name=p18 lab=b3}
C {opin.sym} -600 -260 0 0 {name=p19 lab=rst_i}
C {opin.sym} -600 -230 0 0 {name=p20 lab=sel_i}
C {opin.sym} -600 -200 0 0 {name=p21 lab=selb_i}
C {opin.sym} -600 -170 0 0 {name=p22 lab=clk_i}
C {opin.sym} -600 -140 0 0 {name=p23 lab=cmp_out}
C {sg13g2_pr/sg13_lv_nmos.sym} 6800 600 0 0 {name=M90 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6780 600 0 0 {name=lM90g sig_type=std_logic lab=drv_off_1}
C {lab_pin.sym} 6820 570 0 0 {name=lM90d sig_type=std_logic lab=drv_off_2}
C {lab_pin.sym} 6820 600 0 0 {name=lM90b sig_type=std_logic lab=vss}
C {lab_pin.sym} 6820 630 0 0 {name=lM90s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 460 0 0 {name=M91 l=0.2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6780 460 0 0 {name=lM91g sig_type=std_logic lab=drv_off_1}
C {lab_pin.sym} 6820 430 0 0 {name=lM91s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 6820 460 0 0 {name=lM91b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 6820 490 0 0 {name=lM91d sig_type=std_logic lab=drv_off_2}
T {taper 3 toward the header gate} 6860 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 600 0 0 {name=M92 l=0.13u w=24u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7180 600 0 0 {name=lM92g sig_type=std_logic lab=drv_off_2}
C {lab_pin.sym} 7220 570 0 0 {name=lM92d sig_type=std_logic lab=drv_off}
C {lab_pin.sym} 7220 600 0 0 {name=lM92b sig_type=std_logic lab=vss}
C {lab_pin.sym} 7220 630 0 0 {name=lM92s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 460 0 0 {name=M93 l=0.2u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7180 460 0 0 {name=lM93g sig_type=std_logic lab=drv_off_2}
C {lab_pin.sym} 7220 430 0 0 {name=lM93s sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 7220 460 0 0 {name=lM93b sig_type=std_logic lab=vdd_aux}
C {lab_pin.sym} 7220 490 0 0 {name=lM93d sig_type=std_logic lab=drv_off}
T {16 to 20 pf of header and nor, edges 1.9 to 4.6 ns} 7260 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7600 530 0 0 {name=C90 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 7600 500 0 0 {name=lc90t sig_type=std_logic lab=drv_off_1}
C {lab_pin.sym} 7600 560 0 0 {name=lc90b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7700 530 0 0 {name=C91 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 7700 500 0 0 {name=lc91t sig_type=std_logic lab=drv_off_2}
C {lab_pin.sym} 7700 560 0 0 {name=lc91b sig_type=std_logic lab=vss}
