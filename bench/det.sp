renvar detector on the stage's own drain, one detector step per bank code
.param vdd=1.2
.param tcyc=10n tstep={3*tcyc} tsettle=150n nstep=16
.param tstop={tsettle + nstep*tstep}
.csparam tsettle={tsettle}
.csparam tstep={tstep}
.csparam tcyc={tcyc}
.include $ROOT/spice/ind_q10.sp
.include $ROOT/spice/outnet.sp
.include $ROOT/spice/pa_core.sp
.include $ROOT/spice/detector.sp
.include $ROOT/spice/renvar.sp

* supplies
vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdd}
vaux vdd_aux 0 {vdd}
vlogic vdd_logic 0 {vdd}

* rf clock through 50 ohm
vrf rf_src 0 pulse(0 {vdd} 0 30p 30p 178.33p 416.67p)
rrf rf_src rf_in 50

* bank code counts down from 15, one code a step, held at 15 while the gate settles
vc0 c0_src 0 pulse({vdd} 0 {tsettle+tstep} 50p 50p {tstep-50p} {2*tstep})
vc1 c1_src 0 pulse({vdd} 0 {tsettle+2*tstep} 50p 50p {2*tstep-50p} {4*tstep})
vc2 c2_src 0 pulse({vdd} 0 {tsettle+4*tstep} 50p 50p {4*tstep-50p} {8*tstep})
vc3 c3_src 0 pulse({vdd} 0 {tsettle+8*tstep} 50p 50p {8*tstep-50p} {16*tstep})
rc0 c0_src code0 100
rc1 c1_src code1 100
rc2 c2_src code2 100
rc3 c3_src code3 100

* detector controls as the logic drives them: reset in the first cycle of a step,
* acquisition in the second, strobe from the start of the third
vrst rst_src 0 pulse(0 {vdd} {tsettle} 50p 50p {tcyc-50p} {tstep})
rrst rst_src det_rst 100
vclk clk_src 0 pulse(0 {vdd} {tsettle+2*tcyc} 50p 50p {tcyc-50p} {tstep})
rclk clk_src cmp_clk 100
vlow low_src 0 0
rsel low_src ref_sel 100
rpd low_src pd 100

xdut rf_in rf_out vdd_pa vdd_drv vdd_aux 0 pd code0 code1 code2 code3 det_rst ref_sel
+ cmp_clk cmp_out renvar
rload rf_out 0 50

* cmp_out drives the logic's first gate
xcmp_n cmp_inv cmp_out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xcmp_p cmp_inv cmp_out vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1
xw_cmp_inv cmp_inv 0 cparasitic c=2f

* reltol 2e-3 is enough because the input difference is read, never the decision. Against
* 1e-4 it moved a code's drain peak by about 6 mV and its difference along the detector's own
* characteristic, to within 0.05 mV of that line (tt, codes 13 to 15)
.options method=gear reltol=2e-3
.save v(xdut.drain) v(xdut.xdet.xpeak.tap) v(xdut.xdet.peak) v(xdut.xdet.ref)
+ v(xdut.xdet.xcmp.strobe) v(vdd_aux) v(code0) v(code1) v(code2) v(code3) v(cmp_out)
.tran 1p {tstop} 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
run

* acquisition and strobe cycles of every step, a point beyond each edge
set runplot = $curplot
let steps = floor((time[length(time)-1] - tsettle)/tstep + 1e-6)
let step = 0
while step < steps
  let first = tsettle + step*tstep + tcyc
  let last = tsettle + (step + 1)*tstep
  let n1 = floor(length(time)*(1 - mean(time ge first)) + 0.5) - 1
  let n2 = floor(length(time)*(1 - mean(time gt last)) + 0.5)
  if n2 ge length(time)
    let n2 = length(time) - 1
  end
  set number = "$&step"
  setplot new
  let time = {$runplot}.time[{$runplot}.n1,{$runplot}.n2]
  setscale time
  let drain = {$runplot}.v(xdut.drain)[{$runplot}.n1,{$runplot}.n2]
  let tap = {$runplot}.v(xdut.xdet.xpeak.tap)[{$runplot}.n1,{$runplot}.n2]
  let hold = {$runplot}.v(xdut.xdet.peak)[{$runplot}.n1,{$runplot}.n2]
  let ref = {$runplot}.v(xdut.xdet.ref)[{$runplot}.n1,{$runplot}.n2]
  let strobe = {$runplot}.v(xdut.xdet.xcmp.strobe)[{$runplot}.n1,{$runplot}.n2]
  let vdd_aux = {$runplot}.v(vdd_aux)[{$runplot}.n1,{$runplot}.n2]
  let code0 = {$runplot}.v(code0)[{$runplot}.n1,{$runplot}.n2]
  let code1 = {$runplot}.v(code1)[{$runplot}.n1,{$runplot}.n2]
  let code2 = {$runplot}.v(code2)[{$runplot}.n1,{$runplot}.n2]
  let code3 = {$runplot}.v(code3)[{$runplot}.n1,{$runplot}.n2]
  let cmp = {$runplot}.v(cmp_out)[{$runplot}.n1,{$runplot}.n2]
  wrdata det_step{$number}.txt drain tap hold ref strobe vdd_aux code0 code1 code2 code3 cmp
  setplot $runplot
  let step = step + 1
end
.endc
.end
