gate drive: drv_pre, drv_last and gate_bias driving the stage through a power-down cycle
.param vdd=1.2 code=7
.param period={1/2.4e9}
.include $ROOT/spice/ind_q10.sp
.include $ROOT/spice/outnet.sp
.include $ROOT/spice/pa_core.sp
.include $ROOT/build/copies/pa_switch_copy.spice
.include $ROOT/spice/detector.sp

* supplies, gate_bias on its own so that its current can be read
vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
vaux vdd_aux 0 {vdd}
vaux_gb vdd_aux_gb 0 {vdd}

* rf clock through 50 ohm
vrf rf_src 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
rrf rf_src rf_in 50

* pd and drv_off through a gate's output impedance, released at 10 ns and set again at 150 ns
vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 150n 0 150.05n {vdd})
rpd pd_src pd 100
rdrv_off pd_src drv_off 100
vpdb pdb_src 0 pwl(0 0 10n 0 10.05n {vdd} 150n {vdd} 150.05n 0)
rpdb pdb_src pdb 100
vlow low_src 0 0
rdet_rst low_src det_rst 100
rsel low_src sel 100
rselb pdb_src selb 100
rclk low_src cmp_clk 100
vb0 b0_src 0 {vdd*(code%2)}
vb1 b1_src 0 {vdd*(floor(code/2)%2)}
vb2 b2_src 0 {vdd*(floor(code/4)%2)}
vb3 b3_src 0 {vdd*(floor(code/8)%2)}
rb0 b0_src b0 100
rb1 b1_src b1 100
rb2 b2_src b2 100
rb3 b3_src b3 100

xbias vdd_aux 0 pd nbias bias
xgate_bias vdd_aux_gb 0 nbias pd vgb gate_bias
xpre vdd_drv 0 rf_in drv_off vrail drv_in drv_pre
xcore vrail 0 vdd_aux drv_in drv_off vgb b0 b1 b2 b3 gate drain 0 pa_core
xdet vdd_aux 0 drain nbias pd pdb det_rst sel selb cmp_clk cmp_out detector
xnet vdd_pa drain rf_out 0 outnet
rload rf_out 0 50

* a copy of the switch for its threshold
vcopy_gate copy_gate 0 0
vcopy_drain copy_drain 0 0.1
xcopy copy_drain copy_gate 0 0 pa_switch_copy

* rshunt keeps the 0 V probes from stalling the time step (seen at ff_cold, code 8), and
* its 1 pA per volt is far below any current read here
.options method=gear reltol=1e-4 rshunt=1e12
.save v(gate) v(vgb) v(vdd_drv) vdrv#branch vaux_gb#branch vcopy_drain#branch
.tran 1p 200n 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run

* from the release of pd to the end of the run
set runplot = $curplot
let n1 = floor(length(time)*(1 - mean(time ge 9n)) + 0.5) - 1
let n2 = length(time) - 1
setplot new
let time = {$runplot}.time[{$runplot}.n1,{$runplot}.n2]
setscale time
let gate = {$runplot}.v(gate)[{$runplot}.n1,{$runplot}.n2]
let vgb = {$runplot}.v(vgb)[{$runplot}.n1,{$runplot}.n2]
let vdd_drv = {$runplot}.v(vdd_drv)[{$runplot}.n1,{$runplot}.n2]
let vdrv#branch = {$runplot}.vdrv#branch[{$runplot}.n1,{$runplot}.n2]
let vaux_gb#branch = {$runplot}.vaux_gb#branch[{$runplot}.n1,{$runplot}.n2]
wrdata drive_run.txt gate vgb vdd_drv vdrv#branch vaux_gb#branch
setplot $runplot

* the copy's threshold curve at 0.1 V drain
dc vcopy_gate 0.2 1.2 0.002
wrdata drive_vth.txt vcopy_drain#branch

* the rail takes far longer than the run to decay, so the power-down currents come from
* operating points with pd high (the sources' values at time 0) and rf_in at either level
let supply_level = v(vdd_drv)[0]
set supply = "$&supply_level"
op
let idrv_rf_low = -vdrv#branch
let igb_rf_low = -vaux_gb#branch
set idrv_low = "$&idrv_rf_low"
set igb_low = "$&igb_rf_low"
alter vrf dc = $supply
op
let idrv_pd_ua = -vdrv#branch
if $idrv_low gt idrv_pd_ua
  let idrv_pd_ua = $idrv_low
end
let igb_pd_ua = -vaux_gb#branch
if $igb_low gt igb_pd_ua
  let igb_pd_ua = $igb_low
end
let idrv_pd_ua = idrv_pd_ua*1e6
let igb_pd_ua = igb_pd_ua*1e6
echo "idrv_pd_ua = $&idrv_pd_ua"
echo "igb_pd_ua = $&igb_pd_ua"
.endc
.end
