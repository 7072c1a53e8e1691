bias and gate_bias: levels after wake-up, and the gate level loop's response to a step of its feed
.param vdd=1.2
.param step_current=5u

* supplies, gate_bias on its own so that its current can be read
vaux vdd_aux 0 {vdd}
vaux_gb vdd_aux_gb 0 {vdd}
vdrv vdd_drv 0 {vdd}

* pd released at 10 ns through a gate's output impedance
vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
rpd pd_src pd 100

* the gate level's real load: pa_core (drv_last with its output held low, the switch and the
* bank at code 0), drawn and extracted where the configuration says so
vin in_src 0 {vdd}
rin in_src in 100
vdrv_off off_src 0 0
roff off_src drv_off 100
vdrain drain 0 {vdd}

xbias vdd_aux 0 pd nbias bias
xgate_bias vdd_aux_gb 0 nbias pd vgb gate_bias
vcode code_src 0 0
rcode code_src code 100
xcore vdd_drv 0 vdd_aux in drv_off vgb code code code code gate drain 0 pa_core

* a small current taken from the replica's drain after the levels are read, so that vgb
* steps down by about 10 mV and the loop's ringing shows
istep xgate_bias.drain 0 pwl(0 0 300n 0 300.1n {step_current})

.options method=gear reltol=1e-4
.save v(vgb) v(vdd_aux_gb) vaux_gb#branch
+ @n.xgate_bias.xm4.nsg13_lv_pmos[vds] @n.xgate_bias.xm4.nsg13_lv_pmos[vdss]
+ @n.xgate_bias.xm5.nsg13_hv_nmos[ids] @n.xgate_bias.xm3.nsg13_lv_pmos[ids]
+ @n.xbias.xm2.nsg13_lv_nmos[ids]
.tran 50p 400n 0 200p

.control
set num_threads=1
run

* levels, 270 to 300 ns after the release
let feed_vds = @n.xgate_bias.xm4.nsg13_lv_pmos[vds]
let feed_vdsat = @n.xgate_bias.xm4.nsg13_lv_pmos[vdss]
let replica_current = @n.xgate_bias.xm5.nsg13_hv_nmos[ids]
let reference_current = @n.xgate_bias.xm3.nsg13_lv_pmos[ids]
let bias_current = @n.xbias.xm2.nsg13_lv_nmos[ids]
meas tran feed_vds_v avg feed_vds from=270n to=300n
meas tran feed_vdsat_v avg feed_vdsat from=270n to=300n
meas tran replica_a avg replica_current from=270n to=300n
meas tran reference_a avg reference_current from=270n to=300n
meas tran bias_a avg bias_current from=270n to=300n
meas tran vgb_v avg v(vgb) from=270n to=300n
meas tran igb_a avg vaux_gb#branch from=270n to=300n
meas tran supply_v avg v(vdd_aux_gb) from=270n to=300n

* step response: first dip, the rebound after it, and the settled level
meas tran vgb_dip min v(vgb) from=300n to=305n
meas tran dip_at min_at v(vgb) from=300n to=305n
let rebound_from = dip_at
let rebound_to = dip_at + 5n
meas tran vgb_rebound max v(vgb) from=$&rebound_from to=$&rebound_to
meas tran vgb_final avg v(vgb) from=380n to=400n

let feed_margin_v = feed_vds_v - feed_vdsat_v
* the replica is 4 um wide
let replica_density_ua_um = 1e6*abs(replica_a)/4
let reference_ua = 1e6*abs(reference_a)
let bias_ua = 1e6*abs(bias_a)
let gate_bias_ua = -1e6*igb_a
let gate_bias_mw = -1e3*igb_a*supply_v
let vgb_step_mv = 1e3*(vgb_v - vgb_final)
let vgb_ring_pct = 100*(vgb_rebound - vgb_dip)/(vgb_v - vgb_dip)
echo "feed_vds_v = $&feed_vds_v"
echo "feed_vdsat_v = $&feed_vdsat_v"
echo "feed_margin_v = $&feed_margin_v"
echo "replica_density_ua_um = $&replica_density_ua_um"
echo "reference_ua = $&reference_ua"
echo "bias_ua = $&bias_ua"
echo "vgb_v = $&vgb_v"
echo "gate_bias_ua = $&gate_bias_ua"
echo "gate_bias_mw = $&gate_bias_mw"
echo "vgb_step_mv = $&vgb_step_mv"
echo "vgb_ring_pct = $&vgb_ring_pct"
.endc
.end
