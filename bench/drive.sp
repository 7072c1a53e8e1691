gate drive: drv_pre, drv_last and gate_bias driving pa_switch through a power-down cycle
.param vdd=1.2
.param period=416.667p

* supplies, one source per block so that each current can be read
vdrv vdd_drv 0 {vdd}
vpa vdd_pa 0 {vdd}
vaux_bias vdd_aux_bias 0 {vdd}
vaux_gb vdd_aux_gb 0 {vdd}

* rf clock through 50 ohm
vrf rf_src 0 dc 0 pulse(0 {vdd} 0.1n 30p 30p {period/2-30p} {period})
rrf rf_src rf_in 50

* pd and drv_off through a logic output's 100 ohm, drv_off as a fixture for the dig_if output that falls with pd
vpd pd_src 0 pwl(0 {vdd} 50n {vdd} 50.05n 0 250n 0 250.05n {vdd})
rpd pd_src pd 100
voff off_src 0 pwl(0 {vdd} 50n {vdd} 50.05n 0 250n 0 250.05n {vdd})
roff off_src drv_off 100

xbias vdd_aux_bias 0 pd nbias bias
xgate_bias vdd_aux_gb 0 nbias pd vgb gate_bias
xpre vdd_drv 0 rf_in drv_off vrail drv_in drv_pre
xlast vrail 0 drv_in drv_off vgb gate drv_last
xswitch drain gate 0 pa_switch

* one finger of the switch, whose threshold is extrapolated from the peak gm at 50 mV drain
xvth vth_drain vth_gate 0 0 sg13_hv_nmos w=10u l=0.45u ng=1
vvth_drain vth_drain 0 0.05
vvth_gate vth_gate 0 0

* stand-in for the feed and output network
lfeed vdd_pa drain 3n
rnet drain net 40
cnet net 0 1p

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(gate) v(vgb) v(vrail) v(vdd_drv) i(vdrv) i(vaux_gb) i(vvth_drain)
tran 2p 350n

* steady window of 100 ns before the driver stops, levels and edges over its last 10 periods
meas tran supply_v avg v(vdd_drv) from=150n to=250n
meas tran vgb_v avg v(vgb) from=150n to=250n
meas tran vrail_v avg v(vrail) from=150n to=250n
meas tran idrv_a avg i(vdrv) from=150n to=250n
meas tran igb_a avg i(vaux_gb) from=150n to=250n
let pdrv_mw = -idrv_a*supply_v*1e3
let igb_ua = -igb_a*1e6
meas tran gate_peak_v max v(gate) from=245.8333n to=250n
meas tran gate_trough_v min v(gate) from=245.8333n to=250n

* plateau levels as the means of the top and bottom quarters of the swing, which the
* coupling spikes and the edges themselves hardly move
let span = gate_peak_v - gate_trough_v
let top = v(gate) gt (gate_trough_v + 0.75*span)
let bottom = v(gate) lt (gate_trough_v + 0.25*span)
let upper = v(gate) gt (gate_trough_v + 0.5*span)
let top_gate = v(gate)*top
let bottom_gate = v(gate)*bottom
meas tran top_share avg top from=245.8333n to=250n
meas tran bottom_share avg bottom from=245.8333n to=250n
meas tran upper_share avg upper from=245.8333n to=250n
meas tran top_mean_v avg top_gate from=245.8333n to=250n
meas tran bottom_mean_v avg bottom_gate from=245.8333n to=250n
let gate_high_v = top_mean_v/top_share
let gate_low_v = bottom_mean_v/bottom_share
let gate_duty_pct = upper_share*100

* 10 to 90 % edges between the plateau levels
let level10 = gate_low_v + 0.1*(gate_high_v - gate_low_v)
let level90 = gate_low_v + 0.9*(gate_high_v - gate_low_v)
meas tran rise10_s when v(gate)=$&level10 rise=1 td=245.8333n
meas tran rise90_s when v(gate)=$&level90 rise=1 td=$&rise10_s
meas tran fall90_s when v(gate)=$&level90 fall=1 td=245.8333n
meas tran fall10_s when v(gate)=$&level10 fall=1 td=$&fall90_s
let gate_rise_ps = (rise90_s - rise10_s)*1e12
let gate_fall_ps = (fall10_s - fall90_s)*1e12

* wake-up peak against the steady one, and the gate held in power-down
meas tran gate_wake_peak_v max v(gate) from=50n to=100n
meas tran gate_hold_peak_v max v(gate) from=300n to=350n
let pd_gate_max_mv = gate_hold_peak_v*1e3

* the vdd_drv current late in power-down, with the rail still decaying
meas tran idrv_late_a avg i(vdrv) from=330n to=346.667n

echo "gate_high_v = $&gate_high_v"
echo "gate_low_v = $&gate_low_v"
echo "gate_duty_pct = $&gate_duty_pct"
echo "gate_rise_ps = $&gate_rise_ps"
echo "gate_fall_ps = $&gate_fall_ps"
echo "pdrv_mw = $&pdrv_mw"
echo "igb_ua = $&igb_ua"
echo "pd_gate_max_mv = $&pd_gate_max_mv"
set vgb_final = "$&vgb_v"
set gate_high = "$&gate_high_v"
set gate_low = "$&gate_low_v"
set idrv_late = "$&idrv_late_a"
set supply = "$&supply_v"

* gate dc settling, the end of the last period whose mean is more than 5 mV off vgb
linearize v(gate)
let gate_integral = integ(v(gate))
let step = time[1] - time[0]
let settled_at = 50n
let cycle = 0
while cycle < 480
  let first = floor((50n + cycle*416.667p)/step + 0.5)
  let last = floor((50n + (cycle + 1)*416.667p)/step + 0.5)
  let cycle_mean = (gate_integral[last] - gate_integral[first])/(time[last] - time[first])
  if abs(cycle_mean - $vgb_final) gt 0.005
    let settled_at = time[last]
  end
  let cycle = cycle + 1
end
let gate_settle_ns = (settled_at - 50n)*1e9
echo "gate_settle_ns = $&gate_settle_ns"

* switch threshold, and the gate levels against it
dc vvth_gate 0.3 1.4 0.005
let vth_id = -i(vvth_drain)
let vth_gm = deriv(vth_id)
let vth_gm_top = 0.98*vecmax(vth_gm)
meas dc vth_gate_low_v when vth_gm=vth_gm_top rise=1
meas dc vth_gate_high_v when vth_gm=vth_gm_top fall=1
let vth_gate_at_peak = (vth_gate_low_v + vth_gate_high_v)/2
meas dc vth_id_peak_a find vth_id at=$&vth_gate_at_peak
meas dc vth_gm_peak_s find vth_gm at=$&vth_gate_at_peak
let switch_vth_v = vth_gate_at_peak - vth_id_peak_a/vth_gm_peak_s - 0.025
echo "switch_vth_v = $&switch_vth_v"
let vgb_over_vth_v = $vgb_final - switch_vth_v
let high_over_vth_v = $gate_high - switch_vth_v
let low_over_vth_v = $gate_low - switch_vth_v
echo "vgb_over_vth_v = $&vgb_over_vth_v"
echo "high_over_vth_v = $&high_over_vth_v"
echo "low_over_vth_v = $&low_over_vth_v"

* the rail takes far longer than the run to decay, so the power-down currents also come from
* operating points with pd and drv_off high and rf_in at either level
op
let idrv_rf_low = -i(vdrv)
let igb_rf_low = -i(vaux_gb)
set idrv_low = "$&idrv_rf_low"
set igb_low = "$&igb_rf_low"
alter vrf dc = $supply
op
let idrv_pd_ua = -i(vdrv)
if $idrv_low gt idrv_pd_ua
  let idrv_pd_ua = $idrv_low
end
let idrv_late_pd = -($idrv_late)
if idrv_late_pd gt idrv_pd_ua
  let idrv_pd_ua = idrv_late_pd
end
let idrv_pd_ua = idrv_pd_ua*1e6
let igb_pd_ua = -i(vaux_gb)
if $igb_low gt igb_pd_ua
  let igb_pd_ua = $igb_low
end
let igb_pd_ua = igb_pd_ua*1e6
echo "idrv_pd_ua = $&idrv_pd_ua"
echo "igb_pd_ua = $&igb_pd_ua"
.endc
.end
