renvar_cal co-simulation, one calibration at 100 MHz

.param vdd=1.2
.include $ROOT/spice/renvar_cal.sp

vsupply vdd 0 {vdd}

* clock and control through a logic driver's impedance
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 11n 0 11.1n {vdd})
rrst rst_src rst_n 100
vstart start_src 0 pwl(0 0 21n 0 21.1n {vdd} 41n {vdd} 41.1n 0)
rstart start_src start 100
vpd pd_src 0 pwl(0 {vdd} 21n {vdd} 21.1n 0)
rpd pd_src pd 100

xcal vdd clk rst_n start pd cmp code0 code1 code2 code3 det_rst cmp_clk ref_sel done cal_err renvar_cal_cosim

* comparator fixture in place of cmp_latch
* A behavioural source reads the code pins. The peak is over the reference below code 9 and over the
* presence level at every code. It tracks while cmp_clk is high and holds while it is low.
bcmp 0 cmp i = 1m * (v(cmp_clk) > v(vdd)/2) * ((v(ref_sel) > v(vdd)/2
+ || (v(code0) > v(vdd)/2) + 2*(v(code1) > v(vdd)/2) + 4*(v(code2) > v(vdd)/2) + 8*(v(code3) > v(vdd)/2) < 9)
+ * v(vdd) - v(cmp))
ccmp cmp 0 10f

* input gates of the next stages, and the clock pins of the logic's flops
cload0 code0 0 3f
cload1 code1 0 3f
cload2 code2 0 3f
cload3 code3 0 3f
cload_det det_rst 0 3f
cload_clk cmp_clk 0 3f
cload_sel ref_sel 0 3f
cload_done done 0 3f
cload_err cal_err 0 3f
cload_in clk 0 3f

.meas tran code0_v find v(code0) at=380n
.meas tran code1_v find v(code1) at=380n
.meas tran code2_v find v(code2) at=380n
.meas tran code3_v find v(code3) at=380n
.meas tran cal_code param='(code0_v > vdd/2) + 2*(code1_v > vdd/2) + 4*(code2_v > vdd/2) + 8*(code3_v > vdd/2)'
.meas tran done_v find v(done) at=380n
.meas tran err_v find v(cal_err) at=380n
.meas tran cal_done param='done_v > vdd/2'
.meas tran cal_err param='err_v > vdd/2'
.meas tran start_at when v(start)='vdd/2' rise=1
.meas tran done_at when v(done)='vdd/2' rise=1
.meas tran cal_ns param='(done_at - start_at)/1n'

* a tran inside .control makes batch ngspice run twice, and the second pass loses the param measures
.save v(start) v(code0) v(code1) v(code2) v(code3) v(done) v(cal_err)
.tran 20p 400n

.control
set num_threads=1
.endc

.end
