renvar power-down current with the rf clock running
.param vdd=1.2
.include $ROOT/spice/ind_q10.sp
.include $ROOT/spice/outnet.sp
.include $ROOT/spice/pa_core.sp
.include $ROOT/spice/detector.sp
.include $ROOT/spice/renvar.sp

* supplies
vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
vaux vdd_aux 0 {vdd}

* rf clock through 50 ohm
vrf rf_src 0 pulse(0 {vdd} 0 30p 30p 178.33p 416.67p)
rrf rf_src rf_in 50

* controls as the logic drives them in power-down: pd high, code 15, det_rst and strobe low
vhigh high_src 0 {vdd}
rpd high_src pd 100
rc0 high_src code0 100
rc1 high_src code1 100
rc2 high_src code2 100
rc3 high_src code3 100
vlow low_src 0 0
rdet low_src det_rst 100
rsel low_src ref_sel 100
rclk low_src cmp_clk 100

xdut rf_in rf_out vdd_pa vdd_drv vdd_aux 0 pd code0 code1 code2 code3 det_rst ref_sel
+ cmp_clk cmp_out renvar
rload rf_out 0 50

.options method=gear
.save v(xdut.gate) vpa#branch vdrv#branch vaux#branch
.tran 2p 60n 0 20p

.control
set num_threads=1
run
meas tran ipa avg vpa#branch from=40n to=60n
meas tran idrv avg vdrv#branch from=40n to=60n
meas tran iaux avg vaux#branch from=40n to=60n
meas tran gate_max max v(xdut.gate) from=20n to=60n
let ipa_ua = -ipa*1e6
let idrv_ua = -idrv*1e6
let iaux_ua = -iaux*1e6
let idd_ua = ipa_ua + idrv_ua + iaux_ua
let pd_gate_max_mv = gate_max*1e3
echo "ipa_ua = $&ipa_ua"
echo "idrv_ua = $&idrv_ua"
echo "iaux_ua = $&iaux_ua"
echo "idd_ua = $&idd_ua"
echo "pd_gate_max_mv = $&pd_gate_max_mv"
.endc
.end
