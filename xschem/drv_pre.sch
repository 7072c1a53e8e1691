v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd_drv}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=rf_in}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=drv_off}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vrail}
C {opin.sym} -400 -250 0 0 {name=p6 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 sig_type=std_logic lab=drv_off}
C {lab_pin.sym} 20 -330 0 0 {name=l2 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=stack}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdd_drv}
T {series pair, four times the nmos for the rise} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=M2 l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l5 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 20 -180 0 0 {name=l6 sig_type=std_logic lab=stack}
C {lab_pin.sym} 20 -120 0 0 {name=l7 sig_type=std_logic lab=nor}
C {lab_pin.sym} 20 -150 0 0 {name=l8 sig_type=std_logic lab=vdd_drv}
T {rf_in next to the output, 38 um of gate on rf_in} 60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 20 -30 0 0 {name=l10 sig_type=std_logic lab=nor}
C {lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {8 um, the nor must finish its swing at ss and 85 c} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l13 sig_type=std_logic lab=drv_off}
C {lab_pin.sym} 20 120 0 0 {name=l14 sig_type=std_logic lab=nor}
C {lab_pin.sym} 20 180 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 0 {name=l16 sig_type=std_logic lab=vss}
T {holds the nor low while off} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=M5 l=0.4u w=12000u ng=1200 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l17 sig_type=std_logic lab=drv_off}
C {lab_pin.sym} 620 -330 0 0 {name=l18 sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 620 -270 0 0 {name=l19 sig_type=std_logic lab=vrail}
C {lab_pin.sym} 620 -300 0 0 {name=l20 sig_type=std_logic lab=vdd_drv}
T {12 mm, 25 mV drop at ss_hot, the rail sets the gate swing} 660 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=M6 l=0.13u w=30u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -150 0 0 {name=l21 sig_type=std_logic lab=nor}
C {lab_pin.sym} 620 -180 0 0 {name=l22 sig_type=std_logic lab=vrail}
C {lab_pin.sym} 620 -120 0 0 {name=l23 sig_type=std_logic lab=a1}
C {lab_pin.sym} 620 -150 0 0 {name=l24 sig_type=std_logic lab=vrail}
T {taper from the nor} 660 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M7 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l25 sig_type=std_logic lab=nor}
C {lab_pin.sym} 620 -30 0 0 {name=l26 sig_type=std_logic lab=a1}
C {lab_pin.sym} 620 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {12 um, slower than the taper asks, for a gate duty near 50 % at ss} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=M8 l=0.13u w=100u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -150 0 0 {name=l29 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1220 -180 0 0 {name=l30 sig_type=std_logic lab=vrail}
C {lab_pin.sym} 1220 -120 0 0 {name=l31 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1220 -150 0 0 {name=l32 sig_type=std_logic lab=vrail}
T {taper 3.3} 1260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M9 l=0.13u w=50u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l33 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1220 -30 0 0 {name=l34 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1220 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {taper 3.3} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -150 0 0 {name=M10 l=0.13u w=280u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -150 0 0 {name=l37 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1820 -180 0 0 {name=l38 sig_type=std_logic lab=vrail}
C {lab_pin.sym} 1820 -120 0 0 {name=l39 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 -150 0 0 {name=l40 sig_type=std_logic lab=vrail}
T {taper 2.8, drv_in edges near 60 ps at ss} 1860 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M11 l=0.13u w=140u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l41 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1820 -30 0 0 {name=l42 sig_type=std_logic lab=out}
C {lab_pin.sym} 1820 30 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l44 sig_type=std_logic lab=vss}
T {taper 2.8, drv_in edges near 60 ps at ss} 1860 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C1 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l45 sig_type=std_logic lab=vrail}
C {lab_pin.sym} 600 330 0 0 {name=l46 sig_type=std_logic lab=vss}
T {rail decoupling, supplies the edges} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=C2 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l47 sig_type=std_logic lab=vrail}
C {lab_pin.sym} 900 330 0 0 {name=l48 sig_type=std_logic lab=vss}
T {rail decoupling, supplies the edges} 940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=C3 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l49 sig_type=std_logic lab=vrail}
C {lab_pin.sym} 1200 330 0 0 {name=l50 sig_type=std_logic lab=vss}
T {rail decoupling, supplies the edges} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=C4 model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l51 sig_type=std_logic lab=vrail}
C {lab_pin.sym} 1500 330 0 0 {name=l52 sig_type=std_logic lab=vss}
T {rail decoupling, supplies the edges} 1540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 300 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l53 sig_type=std_logic lab=nor}
C {lab_pin.sym} 1800 330 0 0 {name=l54 sig_type=std_logic lab=vss}
T {short local net} 1840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l55 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2000 330 0 0 {name=l56 sig_type=std_logic lab=vss}
T {short local net} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 300 0 0 {name=C7 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 2200 270 0 0 {name=l57 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2200 330 0 0 {name=l58 sig_type=std_logic lab=vss}
T {wider net to the third stage} 2240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 300 0 0 {name=C8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2400 270 0 0 {name=l59 sig_type=std_logic lab=out}
C {lab_pin.sym} 2400 330 0 0 {name=l60 sig_type=std_logic lab=vss}
T {wide net to drv_last} 2440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 300 0 0 {name=C9 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2600 270 0 0 {name=l61 sig_type=std_logic lab=vrail}
C {lab_pin.sym} 2600 330 0 0 {name=l62 sig_type=std_logic lab=vss}
T {rail strap} 2640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drains the header's turn-off charge, which would hold vrail above vdd_drv in power-down} 660 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 150 0 0 {name=l63 sig_type=std_logic lab=drv_off}
C {lab_pin.sym} 620 120 0 0 {name=l64 sig_type=std_logic lab=vrail}
C {lab_pin.sym} 620 180 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l66 sig_type=std_logic lab=vss}
