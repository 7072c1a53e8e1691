dig_if power-down sequencing, buffer delays and power-down current

.param vdd=1.2

vaux vdd_aux 0 {vdd}

* logic outputs through a driver's impedance, 50 ps edges
vpd pd_src 0 pwl(0 0 20n 0 20.05n {vdd} 80n {vdd} 80.05n 0 140n 0 140.05n {vdd})
rpd pd_src pd 100
vcode code_src 0 {vdd}
rcode0 code_src code0 100
rcode1 code_src code1 100
rcode2 code_src code2 100
rcode3 code_src code3 100
vrst rst_src 0 pwl(0 0 100n 0 100.05n {vdd} 110n {vdd} 110.05n 0)
rrst rst_src det_rst 100
vsel sel_src 0 pwl(0 0 100n 0 100.05n {vdd} 110n {vdd} 110.05n 0)
rsel sel_src ref_sel 100
vclk clk_src 0 pwl(0 0 120n 0 120.05n {vdd} 125n {vdd} 125.05n 0)
rclk clk_src cmp_clk 100

* comparator output
vcmp cmp_src 0 pwl(0 0 122n 0 122.05n {vdd} 130n {vdd} 130.05n 0)
rcmp cmp_src cmp_in 100

xdig vdd_aux 0 pd code0 code1 code2 code3 det_rst ref_sel cmp_clk cmp_in pdi pdbi drv_off b0 b1 b2 b3
+ rst_i sel_i selb_i clk_i cmp_out dig_if

* bank switch gates, provisional
cb0 b0 0 0.12p
cb1 b1 0 0.24p
cb2 b2 0 0.48p
cb3 b3 0 0.96p

* driver header, gate clamp and the NOR input of drv_pre, provisional
cdrv drv_off 0 0.2p

* bias, gate bias and detector power-down inputs
cpdi pdi 0 20f
cpdbi pdbi 0 20f

* detector and comparator inputs
crst rst_i 0 10f
csel sel_i 0 10f
cselb selb_i 0 10f
cclk clk_i 0 20f
ccmp cmp_out 0 20f

* entry: the driver stops before the first bank gate falls
.meas tran t_stop when v(drv_off)='vdd/2' rise=1
.meas tran t_off0 when v(b0)='0.9*vdd' fall=1
.meas tran t_off1 when v(b1)='0.9*vdd' fall=1
.meas tran t_off2 when v(b2)='0.9*vdd' fall=1
.meas tran t_off3 when v(b3)='0.9*vdd' fall=1
.meas tran drv_stop_lead_ns param='(min(min(t_off0, t_off1), min(t_off2, t_off3)) - t_stop)/1n'

* exit: the last bank gate is back at its code before the driver starts
.meas tran t_release when v(pd)='vdd/2' fall=1
.meas tran t_on0 when v(b0)='0.9*vdd' rise=1
.meas tran t_on1 when v(b1)='0.9*vdd' rise=1
.meas tran t_on2 when v(b2)='0.9*vdd' rise=1
.meas tran t_on3 when v(b3)='0.9*vdd' rise=1
.meas tran t_start when v(drv_off)='vdd/2' fall=1
.meas tran bank_lead_ns param='(t_start - max(max(t_on0, t_on1), max(t_on2, t_on3)))/1n'
.meas tran drv_restart_ns param='(t_start - t_release)/1n'

* bank gate edges, 10 to 90 %
.meas tran b0_rise trig v(b0) val='0.1*vdd' rise=1 targ v(b0) val='0.9*vdd' rise=1
.meas tran b3_rise trig v(b3) val='0.1*vdd' rise=1 targ v(b3) val='0.9*vdd' rise=1
.meas tran b3_fall trig v(b3) val='0.9*vdd' fall=1 targ v(b3) val='0.1*vdd' fall=1
.meas tran b0_rise_ns param='b0_rise/1n'
.meas tran b3_rise_ns param='b3_rise/1n'
.meas tran b3_fall_ns param='b3_fall/1n'

* detector and comparator paths
.meas tran clk_delay trig v(cmp_clk) val='vdd/2' rise=1 targ v(clk_i) val='vdd/2' rise=1
.meas tran cmp_out_delay trig v(cmp_in) val='vdd/2' rise=1 targ v(cmp_out) val='vdd/2' rise=1
.meas tran rst_delay trig v(det_rst) val='vdd/2' rise=1 targ v(rst_i) val='vdd/2' rise=1
.meas tran clk_delay_ps param='clk_delay/1p'
.meas tran cmp_out_delay_ps param='cmp_out_delay/1p'
.meas tran rst_delay_ps param='rst_delay/1p'

* power-down current, once the delay node has settled
.meas tran iaux_pd avg i(vaux) from=330n to=350n
.meas tran idig_pd_ua param='-iaux_pd/1u'

.save v(pd) v(drv_off) v(b0) v(b1) v(b2) v(b3) v(cmp_clk) v(clk_i) v(cmp_in) v(cmp_out) v(det_rst) v(rst_i) i(vaux)
.tran 10p 350n

.control
set num_threads=1
.endc

.end
