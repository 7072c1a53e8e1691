renvar whole circuit: power-up, calibration, transmit, sleep and wake at the stored code
.param vdd=1.2
.include $ROOT/spice/ind_q10.sp
.include $ROOT/spice/outnet.sp
.include $ROOT/spice/pa_core.sp
.include $ROOT/spice/detector.sp
.include $ROOT/spice/renvar.sp
.include $ROOT/spice/renvar_cal.sp

* supplies
vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
vaux vdd_aux 0 {vdd}
vlogic vdd_logic 0 {vdd}

* rf clock through 50 ohm
vrf rf_src 0 pulse(0 {vdd} 0 30p 30p 178.33p 416.67p)
rrf rf_src rf_in 50

* calibration clock and controls through a logic driver's impedance
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 15n 0 15.1n {vdd})
rrst rst_src rst_n 100
* pd and start are released together
vpd pd_src 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 395n 0 395.05n {vdd} 415n {vdd} 415.05n 0)
rpd pd_src pd 100
vstart start_src 0 pwl(0 0 25n 0 25.05n {vdd} 40n {vdd} 40.05n 0)
rstart start_src start 100

xcal vdd_logic clk rst_n start pd cmp_out code0 code1 code2 code3 det_rst cmp_clk ref_sel
+ done cal_err renvar_cal_cosim
xdut rf_in rf_out vdd_pa vdd_drv vdd_aux 0 pd code0 code1 code2 code3 det_rst ref_sel
+ cmp_clk cmp_out renvar

rload rf_out 0 50

.options method=gear reltol=2e-3
.save v(rf_out) v(xdut.drain) v(vdd_pa) v(vdd_drv) v(vdd_aux) v(rf_src) v(done) v(cal_err)
+ v(code0) v(code1) v(code2) v(code3) vpa#branch vdrv#branch vaux#branch vrf#branch
.tran 1p 480n 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata top.txt v(rf_out) v(xdut.drain) v(vdd_pa) vpa#branch v(vdd_drv) vdrv#branch v(vdd_aux) vaux#branch v(rf_src) vrf#branch v(done) v(cal_err) v(code0) v(code1) v(code2) v(code3)
.endc
.end
