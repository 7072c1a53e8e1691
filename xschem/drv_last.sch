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
C {sg13g2_pr/cap_cmim.sym} 600 -300 0 0 {name=C1 model=cap_cmim w=88u l=88u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -330 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} 600 -270 0 0 {name=l18 sig_type=std_logic lab=out}
T {half of cc, 23 pF in all, 10 times the gate's 2.3 pF with its miller charge, for the swing at 1.08 V} 640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=C2 model=cap_cmim w=88u l=88u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l19 sig_type=std_logic lab=gate}
C {lab_pin.sym} 900 -270 0 0 {name=l20 sig_type=std_logic lab=out}
T {half of cc} 940 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=R1 w=2u l=2.05u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 0 {name=l21 sig_type=std_logic lab=vgb}
C {lab_pin.sym} 1200 -270 0 0 {name=l22 sig_type=std_logic lab=gate}
T {300 ohm, the dc level settles in under 100 ns, 0.3 mW of ac loss} 1240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -300 0 0 {name=C3 model=cparasitic C=120f spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 0 {name=l23 sig_type=std_logic lab=out}
C {lab_pin.sym} 1500 -270 0 0 {name=l24 sig_type=std_logic lab=vss}
T {bottom plate of cc to substrate and the wide strap} 1540 -260 0 0 0.2 0.2 {}
