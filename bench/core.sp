renvar stage at a fixed code: driver chain, gate bias, switch, bank and output network
.param vdd=1.2 code=7
.include $ROOT/spice/ind_q10.sp
.include $ROOT/spice/outnet.sp
.include $ROOT/spice/pa_core.sp

* supplies
vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
vaux vdd_aux 0 {vdd}

* rf clock through 50 ohm
vrf rf_src 0 pulse(0 {vdd} 0 30p 30p 178.33p 416.67p)
rrf rf_src rf_in 50

* logic levels through a gate's output impedance
vpd pd_src 0 0
rpd pd_src pd 100
rdrv_off pd_src drv_off 100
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
xcore vrail 0 vdd_aux drv_in drv_off vgb b0 b1 b2 b3 gate drain pa_core
xnet vdd_pa drain rf_out 0 outnet
rload rf_out 0 50
* the detector's divider as its load on the drain
cdet drain 0 70f

* the switch's saturation current at the gate's high level, 1 V drain
vsat_gate sat_gate 0 1.0
vsat_drain sat_drain 0 1.0
xsat sat_drain sat_gate 0 pa_switch

.options method=gear
.save v(rf_out) v(drain) v(gate) v(vgb) v(rf_src) v(vdd_pa) vpa#branch vdrv#branch vaux#branch vrf#branch
+ vsat_drain#branch @n.xcore.xswitch.xm1.nsg13_hv_nmos[ids]
.tran 1p 60n 0 10p

.control
set num_threads=1
run
let f0 = 2.4e9
let phase = 2*pi*f0*time
let vcos = v(rf_out)*cos(phase)
let vsin = v(rf_out)*sin(phase)
meas tran acos integ vcos from=40n to=60n
meas tran asin integ vsin from=40n to=60n
meas tran ipa avg vpa#branch from=40n to=60n
meas tran idrv avg vdrv#branch from=40n to=60n
meas tran iaux avg vaux#branch from=40n to=60n
let pin_t = -v(rf_src)*vrf#branch
meas tran pin avg pin_t from=40n to=60n
meas tran vdd_level avg v(vdd_pa) from=40n to=60n
meas tran peak max v(drain) from=40n to=60n
meas tran gate_high max v(gate) from=40n to=60n
meas tran vgb_level avg v(vgb) from=40n to=60n

* lowest drain voltage while the gate is high
let gate_on = v(gate) gt (vgb_level + 0.3)
let drain_on = v(drain)*gate_on + 10*(1 - gate_on)
meas tran drain_on_min min drain_on from=40n to=60n
let id = @n.xcore.xswitch.xm1.nsg13_hv_nmos[ids]
meas tran ipeak max id from=40n to=60n

let pout = ((2*acos/20n)^2 + (2*asin/20n)^2)/100
let ppa = -ipa*vdd_level
let psupply = -(ipa + idrv + iaux)*vdd_level
let pout_dbm = 10*log10(pout*1e3)
let de_pct = 100*pout/ppa
let pae_pct = 100*(pout - pin)/psupply
let vds_peak_v = peak
let vds_min_on_v = drain_on_min
let ipeak_ma = ipeak*1e3
let gate_high_v = gate_high
let vgb_v = vgb_level
let pdrv_mw = -idrv*vdd_level*1e3
echo "pout_dbm = $&pout_dbm"
echo "de_pct = $&de_pct"
echo "pae_pct = $&pae_pct"
echo "vds_peak_v = $&vds_peak_v"
echo "vds_min_on_v = $&vds_min_on_v"
echo "ipeak_ma = $&ipeak_ma"
echo "gate_high_v = $&gate_high_v"
echo "vgb_v = $&vgb_v"
echo "pdrv_mw = $&pdrv_mw"
set peak_current = "$&ipeak"
set gate_level = "$&gate_high"

* the operating point leaves the transient's plot, so the figures above are printed first
alter vsat_gate dc = $gate_level
op
let isat_ma = -vsat_drain#branch*1e3
let isat_ratio = -vsat_drain#branch/$peak_current
echo "isat_ma = $&isat_ma"
echo "isat_ratio = $&isat_ratio"
.endc
.end
