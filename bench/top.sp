renvar whole circuit: power-up, calibration, transmit, sleep and wake at the stored code
.param vdd=1.2
* start_delay moves start, and every later event with it, past the release of pd
.param start_delay=0
.param t_release=20n t_start={t_release+start_delay}
.param t_sleep={362n+start_delay} t_wake={382n+start_delay} t_stop={423n+start_delay}
.csparam start_delay={start_delay}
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
* reset is held over the first clock edge: an asynchronous reset that is already low at
* time zero gives the logic no edge to act on
vrst rst_src 0 pwl(0 0 9n 0 9.05n {vdd})
rrst rst_src rst_n 100
* pd falls with start, or start_delay before it
vpd pd_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release+50p} 0 {t_sleep} 0 {t_sleep+50p} {vdd} {t_wake} {vdd}
+ {t_wake+50p} 0)
rpd pd_src pd 100
vstart start_src 0 pwl(0 0 {t_start-15n} 0 {t_start-15n+50p} {vdd} {t_start} {vdd} {t_start+50p} 0)
rstart start_src start 100

xcal vdd_logic clk rst_n start pd cmp_out code0 code1 code2 code3 det_rst cmp_clk ref_sel
+ done cal_err renvar_cal_cosim
xdut rf_in rf_out vdd_pa vdd_drv vdd_aux 0 pd code0 code1 code2 code3 det_rst ref_sel
+ cmp_clk cmp_out renvar

rload rf_out 0 50

* cmp_out drives the logic's first gate
xcmp_n cmp_inv cmp_out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xcmp_p cmp_inv cmp_out vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1
xw_cmp_inv cmp_inv 0 cparasitic c=2f

.options method=gear reltol=3e-3 vntol=1e-5
.save v(rf_out) v(xdut.drain) v(xdut.vrail) v(vdd_pa) v(vdd_drv) v(vdd_aux) v(rf_src) v(done) v(cal_err)
+ v(code0) v(code1) v(code2) v(code3) vpa#branch vdrv#branch vaux#branch vrf#branch
.tran 1p {t_stop} 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
run

* drain peak and driver rail over the whole run
let vds_max = vecmax(v(xdut.drain))
let vrail_max = vecmax(v(xdut.vrail))
let at_peak = v(xdut.drain) ge vds_max - 1u
let vds_max_at = mean(time*at_peak)/mean(at_peak)
echo "vds_max $&vds_max" > top_peak.txt
echo "vds_max_at $&vds_max_at" >> top_peak.txt
echo "vrail_max $&vrail_max" >> top_peak.txt

* the read time and the two windows, a point beyond each edge
set runplot = $curplot
let shift = start_delay
let first_read = 337n + shift
let last_read = 339n + shift
let first_window = 340n + shift
let last_window = 360n + shift
let first_wake = 402n + shift
let last_wake = 422n + shift
foreach part read window wake
  let first = first_{$part}
  let last = last_{$part}
  let n1 = floor(length(time)*(1 - mean(time ge first)) + 0.5) - 1
  let n2 = floor(length(time)*(1 - mean(time gt last)) + 0.5)
  setplot new
  let time = {$runplot}.time[{$runplot}.n1,{$runplot}.n2]
  setscale time
  let rf_out = {$runplot}.v(rf_out)[{$runplot}.n1,{$runplot}.n2]
  let drain = {$runplot}.v(xdut.drain)[{$runplot}.n1,{$runplot}.n2]
  let vdd_pa = {$runplot}.v(vdd_pa)[{$runplot}.n1,{$runplot}.n2]
  let vpa#branch = {$runplot}.vpa#branch[{$runplot}.n1,{$runplot}.n2]
  let vdd_drv = {$runplot}.v(vdd_drv)[{$runplot}.n1,{$runplot}.n2]
  let vdrv#branch = {$runplot}.vdrv#branch[{$runplot}.n1,{$runplot}.n2]
  let vdd_aux = {$runplot}.v(vdd_aux)[{$runplot}.n1,{$runplot}.n2]
  let vaux#branch = {$runplot}.vaux#branch[{$runplot}.n1,{$runplot}.n2]
  let rf_src = {$runplot}.v(rf_src)[{$runplot}.n1,{$runplot}.n2]
  let vrf#branch = {$runplot}.vrf#branch[{$runplot}.n1,{$runplot}.n2]
  let done = {$runplot}.v(done)[{$runplot}.n1,{$runplot}.n2]
  let cal_err = {$runplot}.v(cal_err)[{$runplot}.n1,{$runplot}.n2]
  let code0 = {$runplot}.v(code0)[{$runplot}.n1,{$runplot}.n2]
  let code1 = {$runplot}.v(code1)[{$runplot}.n1,{$runplot}.n2]
  let code2 = {$runplot}.v(code2)[{$runplot}.n1,{$runplot}.n2]
  let code3 = {$runplot}.v(code3)[{$runplot}.n1,{$runplot}.n2]
  set file = top_{$part}.txt
  wrdata $file rf_out drain vdd_pa vpa#branch vdd_drv vdrv#branch vdd_aux vaux#branch
+ rf_src vrf#branch done cal_err code0 code1 code2 code3
  setplot $runplot
end
.endc
.end
