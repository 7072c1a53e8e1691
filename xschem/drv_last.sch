v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vrail}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=drv_off}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=vgb}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=gate}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M1 l=0.13u w=600u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -180 0 0 {name=l2 sig_type=std_logic lab=vrail}
C {lab_pin.sym} 20 -120 0 0 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 -150 0 0 {name=l4 sig_type=std_logic lab=vrail}
T {lv pmos gives about 100 uA/um at ss and 85 c} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=260u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {fall a little faster than the rise} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=drv_off}
C {lab_pin.sym} 620 -30 0 0 {name=l10 sig_type=std_logic lab=out}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {parks out low while the rail is off} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4 l=0.45u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=drv_off}
C {lab_pin.sym} 1220 -30 0 0 {name=l14 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {clamp, the gate reaches 1.5 V, about 10 ns to discharge cc} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -600 0 0 {name=C1 model=cap_cmim w=29.3u l=29.3u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -630 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 600 -570 0 0 {name=l18 sig_type=std_logic lab=out}
T {unit of cc} 640 -560 0 0 0.2 0.2 {}
T {cc as 18 units of 29.3 um, 23.26 pF like two 88 um plates, since the layout's generator draws at most 30 um} 600 -1120 0 0 0.2 0.2 {}
T {cc is 10 times the gate's 2.3 pF with its miller charge, for the swing at 1.08 V} 600 -1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 -600 0 0 {name=C2 model=cap_cmim w=29.3u l=29.3u m=1 spiceprefix=X}
C {lab_pin.sym} 750 -630 0 0 {name=l19 sig_type=std_logic lab=gate}
C {lab_pin.sym} 750 -570 0 0 {name=l20 sig_type=std_logic lab=out}
T {unit of cc} 790 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -600 0 0 {name=C3 model=cap_cmim w=29.3u l=29.3u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -630 0 0 {name=l21 sig_type=std_logic lab=gate}
C {lab_pin.sym} 900 -570 0 0 {name=l22 sig_type=std_logic lab=out}
T {unit of cc} 940 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 -600 0 0 {name=C4 model=cap_cmim w=29.3u l=29.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -630 0 0 {name=l23 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1050 -570 0 0 {name=l24 sig_type=std_logic lab=out}
T {unit of cc} 1090 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -600 0 0 {name=C5 model=cap_cmim w=29.3u l=29.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -630 0 0 {name=l25 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1200 -570 0 0 {name=l26 sig_type=std_logic lab=out}
T {unit of cc} 1240 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 -600 0 0 {name=C6 model=cap_cmim w=29.3u l=29.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -630 0 0 {name=l27 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1350 -570 0 0 {name=l28 sig_type=std_logic lab=out}
T {unit of cc} 1390 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -800 0 0 {name=C7 model=cap_cmim w=29.3u l=29.3u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -830 0 0 {name=l29 sig_type=std_logic lab=gate}
C {lab_pin.sym} 600 -770 0 0 {name=l30 sig_type=std_logic lab=out}
T {unit of cc} 640 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 -800 0 0 {name=C8 model=cap_cmim w=29.3u l=29.3u m=1 spiceprefix=X}
C {lab_pin.sym} 750 -830 0 0 {name=l31 sig_type=std_logic lab=gate}
C {lab_pin.sym} 750 -770 0 0 {name=l32 sig_type=std_logic lab=out}
T {unit of cc} 790 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -800 0 0 {name=C9 model=cap_cmim w=29.3u l=29.3u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -830 0 0 {name=l33 sig_type=std_logic lab=gate}
C {lab_pin.sym} 900 -770 0 0 {name=l34 sig_type=std_logic lab=out}
T {unit of cc} 940 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 -800 0 0 {name=C10 model=cap_cmim w=29.3u l=29.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -830 0 0 {name=l35 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1050 -770 0 0 {name=l36 sig_type=std_logic lab=out}
T {unit of cc} 1090 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -800 0 0 {name=C11 model=cap_cmim w=29.3u l=29.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -830 0 0 {name=l37 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1200 -770 0 0 {name=l38 sig_type=std_logic lab=out}
T {unit of cc} 1240 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 -800 0 0 {name=C12 model=cap_cmim w=29.3u l=29.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -830 0 0 {name=l39 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1350 -770 0 0 {name=l40 sig_type=std_logic lab=out}
T {unit of cc} 1390 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -1000 0 0 {name=C13 model=cap_cmim w=29.3u l=29.3u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -1030 0 0 {name=l41 sig_type=std_logic lab=gate}
C {lab_pin.sym} 600 -970 0 0 {name=l42 sig_type=std_logic lab=out}
T {unit of cc} 640 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 -1000 0 0 {name=C14 model=cap_cmim w=29.3u l=29.3u m=1 spiceprefix=X}
C {lab_pin.sym} 750 -1030 0 0 {name=l43 sig_type=std_logic lab=gate}
C {lab_pin.sym} 750 -970 0 0 {name=l44 sig_type=std_logic lab=out}
T {unit of cc} 790 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -1000 0 0 {name=C15 model=cap_cmim w=29.3u l=29.3u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -1030 0 0 {name=l45 sig_type=std_logic lab=gate}
C {lab_pin.sym} 900 -970 0 0 {name=l46 sig_type=std_logic lab=out}
T {unit of cc} 940 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 -1000 0 0 {name=C16 model=cap_cmim w=29.3u l=29.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -1030 0 0 {name=l47 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1050 -970 0 0 {name=l48 sig_type=std_logic lab=out}
T {unit of cc} 1090 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -1000 0 0 {name=C17 model=cap_cmim w=29.3u l=29.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -1030 0 0 {name=l49 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1200 -970 0 0 {name=l50 sig_type=std_logic lab=out}
T {unit of cc} 1240 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 -1000 0 0 {name=C18 model=cap_cmim w=29.3u l=29.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -1030 0 0 {name=l51 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1350 -970 0 0 {name=l52 sig_type=std_logic lab=out}
T {unit of cc} 1390 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=R1 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 0 {name=l53 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 1200 -270 0 0 {name=l54 sig_type=std_logic lab=gate}
T {300 ohm, the dc level settles in under 100 ns, 0.3 mW of ac loss} 1240 -260 0 0 0.2 0.2 {}
T {no wire loads, the extracted layout gives them} 1500 -300 0 0 0.2 0.2 {}
