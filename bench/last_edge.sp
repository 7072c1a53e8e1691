drv_last alone: switch gate edges, input from drv_pre, gate loaded by the switch and bank
.param vdd=1.2 code=7
.param period={1/2.4e9}
.include $ROOT/spice/ind_q10.sp
.include $ROOT/spice/outnet.sp
.include $ROOT/spice/pa_core.sp
.include $ROOT/build/netlist/drv_pre.spice
.include $ROOT/build/netlist/gate_bias.spice
.include $ROOT/build/netlist/bias.spice

* supplies
vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
vaux vdd_aux 0 {vdd}

* rf clock through 50 ohm
vrf rf_src 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
rrf rf_src rf_in 50

* controls through a gate's output impedance
vlow low_src 0 0
rpd low_src pd 100
rdrv_off low_src drv_off 100
vb0 b0_src 0 {vdd*(code%2)}
vb1 b1_src 0 {vdd*(floor(code/2)%2)}
vb2 b2_src 0 {vdd*(floor(code/4)%2)}
vb3 b3_src 0 {vdd*(floor(code/8)%2)}
rb0 b0_src b0 100
rb1 b1_src b1 100
rb2 b2_src b2 100
rb3 b3_src b3 100

* drv_pre feeds the input and, through its header and decoupling, the rail
xbias vdd_aux 0 pd nbias bias
xgate_bias vdd_aux 0 nbias pd vgb gate_bias
xpre vdd_drv 0 rf_in drv_off vrail drv_in drv_pre
xcore vrail 0 vdd_aux drv_in drv_off vgb b0 b1 b2 b3 gate drain 0 pa_core
xnet vdd_pa drain rf_out 0 outnet
rload rf_out 0 50

* pd is low from the operating point on, so the gate starts near its dc level and
* settles with rb and cc alone
.options method=gear reltol=1e-4
.save v(gate)
.tran 1p 170n 140n 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let gate = v(gate)
wrdata edge_run.txt gate
.endc
.end
