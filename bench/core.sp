renvar stage at a held code: driver chain, gate bias, switch, bank, detector and output network
.param vdd=1.2 code=7
.param period={1/2.4e9}
.include $ROOT/spice/ind_q10.sp
.include $ROOT/spice/outnet.sp
.include $ROOT/spice/pa_core.sp
.include $ROOT/build/copies/pa_switch_copy.spice
.include $ROOT/spice/detector.sp

* supplies
vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
vaux vdd_aux 0 {vdd}

* rf clock through 50 ohm
vrf rf_src 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
rrf rf_src rf_in 50

* controls through a gate's output impedance
vlow low_src 0 0
vhigh high_src 0 {vdd}
rpd low_src pd 100
rdrv_off low_src drv_off 100
rpdb high_src pdb 100
rdet_rst low_src det_rst 100
rsel low_src sel 100
rselb high_src selb 100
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
xgate_bias vdd_aux 0 nbias pd vgb gate_bias
xpre vdd_drv 0 rf_in drv_off vrail drv_in drv_pre
xcore vrail 0 vdd_aux drv_in drv_off vgb b0 b1 b2 b3 gate drain switch_source pa_core
xdet vdd_aux 0 drain nbias pd pdb det_rst sel selb cmp_clk cmp_out detector
xnet vdd_pa drain rf_out 0 outnet
rload rf_out 0 50

* probe on the switch's source strap
vswitch switch_source 0 0

* a copy of the switch for its dc curves
vcopy_gate copy_gate 0 0
vcopy_drain copy_drain 0 1.0
xcopy copy_drain copy_gate 0 0 pa_switch_copy

* rshunt keeps the 0 V probes from stalling the time step (seen at ff_cold, code 8), and
* its 1 pA per volt is far below any current read here
.options method=gear reltol=1e-4 rshunt=1e12
.save v(rf_out) v(drain) v(gate) v(vdd_pa) v(vdd_drv) v(vdd_aux) v(rf_src) v(xnet.xlf.mid)
+ v(xnet.mid) v(xnet.xls.mid) vpa#branch vdrv#branch vaux#branch vrf#branch vswitch#branch
+ l.xnet.xlf.l1#branch l.xnet.xls.l1#branch vcopy_drain#branch
.tran 1p 170n 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run

* the last 20 ns, 48 periods, a point beyond each edge
set runplot = $curplot
let first = 150n
let last = 170n
let n1 = floor(length(time)*(1 - mean(time ge first)) + 0.5) - 1
let n2 = length(time) - 1
setplot new
let time = {$runplot}.time[{$runplot}.n1,{$runplot}.n2]
setscale time
let rf_out = {$runplot}.v(rf_out)[{$runplot}.n1,{$runplot}.n2]
let drain = {$runplot}.v(drain)[{$runplot}.n1,{$runplot}.n2]
let gate = {$runplot}.v(gate)[{$runplot}.n1,{$runplot}.n2]
let vdd_pa = {$runplot}.v(vdd_pa)[{$runplot}.n1,{$runplot}.n2]
let vpa#branch = {$runplot}.vpa#branch[{$runplot}.n1,{$runplot}.n2]
let vdd_drv = {$runplot}.v(vdd_drv)[{$runplot}.n1,{$runplot}.n2]
let vdrv#branch = {$runplot}.vdrv#branch[{$runplot}.n1,{$runplot}.n2]
let vdd_aux = {$runplot}.v(vdd_aux)[{$runplot}.n1,{$runplot}.n2]
let vaux#branch = {$runplot}.vaux#branch[{$runplot}.n1,{$runplot}.n2]
let rf_src = {$runplot}.v(rf_src)[{$runplot}.n1,{$runplot}.n2]
let vrf#branch = {$runplot}.vrf#branch[{$runplot}.n1,{$runplot}.n2]
let vswitch#branch = {$runplot}.vswitch#branch[{$runplot}.n1,{$runplot}.n2]
let feed_mid = {$runplot}.v(xnet.xlf.mid)[{$runplot}.n1,{$runplot}.n2]
let series_top = {$runplot}.v(xnet.mid)[{$runplot}.n1,{$runplot}.n2]
let series_mid = {$runplot}.v(xnet.xls.mid)[{$runplot}.n1,{$runplot}.n2]
let feed_current = {$runplot}.l.xnet.xlf.l1#branch[{$runplot}.n1,{$runplot}.n2]
let series_current = {$runplot}.l.xnet.xls.l1#branch[{$runplot}.n1,{$runplot}.n2]
wrdata core_window.txt rf_out drain gate vdd_pa vpa#branch vdd_drv vdrv#branch vdd_aux
+ vaux#branch rf_src vrf#branch vswitch#branch feed_mid series_top series_mid
+ feed_current series_current
setplot $runplot

* the copy's saturation current at 1 V drain and its threshold curve at 0.1 V drain
dc vcopy_gate 0.2 2.0 0.005
wrdata core_isat.txt vcopy_drain#branch
alter vcopy_drain dc = 0.1
dc vcopy_gate 0.2 1.2 0.002
wrdata core_vth.txt vcopy_drain#branch
.endc
.end
