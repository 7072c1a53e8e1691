dig_if power-down sequencing inside the renvar macro, every output on its real load
.param vdd=1.2
.include $ROOT/spice/ind_q10.sp
.include $ROOT/spice/outnet.sp
.include $ROOT/spice/pa_core.sp
.include $ROOT/build/copies/pa_bank_copy.spice
.include $ROOT/spice/detector.sp
.include $ROOT/spice/renvar.sp

* supplies
vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
vaux vdd_aux 0 {vdd}
vlogic vdd_logic 0 {vdd}

* rf_in held low through 50 ohm
* the sequencer sees the same loads with the clock stopped, and the run stays short
vrf rf_src 0 0
rrf rf_src rf_in 50

* logic outputs through 100 ohm with 50 ps edges
* pd starts high, falls at 20 ns and rises again at 150 ns, code 15 so that every bank gate moves
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 150n 0 150.05n {vdd})
rpd pd_src pd 100
vcode code_src 0 {vdd}
rcode0 code_src code0 100
rcode1 code_src code1 100
rcode2 code_src code2 100
rcode3 code_src code3 100
vrst rst_src 0 pwl(0 0 100n 0 100.05n {vdd} 110n {vdd} 110.05n 0)
rrst rst_src det_rst 100
vsel sel_src 0 pwl(0 0 100n 0 100.05n {vdd} 130n {vdd} 130.05n 0)
rsel sel_src ref_sel 100
vclk clk_src 0 pwl(0 0 120n 0 120.05n {vdd} 125n {vdd} 125.05n 0)
rclk clk_src cmp_clk 100

xdut rf_in rf_out vdd_pa vdd_drv vdd_aux 0 pd code0 code1 code2 code3 det_rst ref_sel
+ cmp_clk cmp_out renvar
rload rf_out 0 50

* cmp_out drives the logic's first gate
xcmp_n cmp_inv cmp_out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xcmp_p cmp_inv cmp_out vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1
xw_cmp_inv cmp_inv 0 cparasitic c=2f

* load record: a spare bank and a spare drv_pre, each input charged through 100 ohm and an ammeter
vprobe_bank probe_bank_src 0 pwl(0 0 10n 0 10.05n {vdd})
rprobe_bank probe_bank_src probe_bank_r 100
vmeas_b0 probe_bank_r probe_b0 0
vmeas_b3 probe_bank_r probe_b3 0
vprobe_low probe_low 0 0
xprobe_bank vdd_aux 0 vdd_pa probe_b0 probe_low probe_low probe_b3 pa_bank_copy
vprobe_off probe_off_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
rprobe_off probe_off_src probe_off_r 100
vmeas_off probe_off_r probe_off 0
rprobe_rf probe_rf 0 50
xprobe_pre vdd_drv 0 probe_rf probe_off probe_rail probe_out drv_pre
xprobe_out probe_out 0 cparasitic c=1p

.options method=gear reltol=2e-3
.tran 10p 250n

* exit: every bank gate back at its code before the driver can start
* drv_off is read at 0.9 vdd, where neither the header nor the nor has begun to conduct
.meas tran t_release when v(pd)='vdd/2' fall=1
.meas tran t_on0 when v(xdut.b0)='0.9*vdd' rise=1
.meas tran t_on1 when v(xdut.b1)='0.9*vdd' rise=1
.meas tran t_on2 when v(xdut.b2)='0.9*vdd' rise=1
.meas tran t_on3 when v(xdut.b3)='0.9*vdd' rise=1
.meas tran t_start when v(xdut.drv_off)='0.9*vdd' fall=1
.meas tran bank_lead_ns param='(t_start - max(max(t_on0, t_on1), max(t_on2, t_on3)))/1n'
.meas tran drv_restart_ns param='(t_start - t_release)/1n'

* entry: drv_off high before any bank gate leaves its level
.meas tran t_sleep when v(pd)='vdd/2' rise=1
.meas tran t_stop when v(xdut.drv_off)='0.9*vdd' rise=1
.meas tran t_off0 when v(xdut.b0)='0.9*vdd' fall=1
.meas tran t_off1 when v(xdut.b1)='0.9*vdd' fall=1
.meas tran t_off2 when v(xdut.b2)='0.9*vdd' fall=1
.meas tran t_off3 when v(xdut.b3)='0.9*vdd' fall=1
.meas tran drv_stop_lead_ns param='(min(min(t_off0, t_off1), min(t_off2, t_off3)) - t_stop)/1n'
.meas tran drv_stop_ns param='(t_stop - t_sleep)/1n'

* edges on the real loads, 10 to 90 %
.meas tran b3_rise trig v(xdut.b3) val='0.1*vdd' rise=1 targ v(xdut.b3) val='0.9*vdd' rise=1
.meas tran b3_fall trig v(xdut.b3) val='0.9*vdd' fall=1 targ v(xdut.b3) val='0.1*vdd' fall=1
.meas tran off_fall trig v(xdut.drv_off) val='0.9*vdd' fall=1 targ v(xdut.drv_off) val='0.1*vdd' fall=1
.meas tran off_rise trig v(xdut.drv_off) val='0.1*vdd' rise=1 targ v(xdut.drv_off) val='0.9*vdd' rise=1
.meas tran b3_rise_ns param='b3_rise/1n'
.meas tran b3_fall_ns param='b3_fall/1n'
.meas tran drv_off_fall_ns param='off_fall/1n'
.meas tran drv_off_rise_ns param='off_rise/1n'

* detector controls
.meas tran rst_delay trig v(det_rst) val='vdd/2' rise=1 targ v(xdut.rst_i) val='vdd/2' rise=1
.meas tran sel_delay trig v(ref_sel) val='vdd/2' rise=1 targ v(xdut.selb_i) val='vdd/2' fall=1
.meas tran clk_delay trig v(cmp_clk) val='vdd/2' rise=1 targ v(xdut.clk_i) val='vdd/2' rise=1
.meas tran rst_delay_ps param='rst_delay/1p'
.meas tran sel_delay_ps param='sel_delay/1p'
.meas tran clk_delay_ps param='clk_delay/1p'

* input capacitance of the loads, charge over swing
.meas tran q_b0 integ i(vmeas_b0) from=9n to=40n
.meas tran q_b3 integ i(vmeas_b3) from=9n to=40n
.meas tran q_off integ i(vmeas_off) from=9n to=40n
.meas tran bank_b0_pf param='q_b0/vdd/1p'
.meas tran bank_b3_pf param='q_b3/vdd/1p'
.meas tran header_gate_pf param='-q_off/vdd/1p'

.save v(pd) v(det_rst) v(ref_sel) v(cmp_clk) v(xdut.drv_off) v(xdut.b0) v(xdut.b1) v(xdut.b2)
+ v(xdut.b3) v(xdut.rst_i) v(xdut.selb_i) v(xdut.clk_i) i(vmeas_b0) i(vmeas_b3) i(vmeas_off)

.control
set num_threads=1
.endc
.end
