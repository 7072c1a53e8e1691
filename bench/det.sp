peak detector trip point against the drain peak

.param vdd=1.2
.param lsb='0.04*vdd'
.param fr=2.4e9 tmax=10p
.param tcyc=10n tstep=30n tpd=20n twait=100n
.param nvref=8 span_vref='4*lsb'
.param nlow=6 span_low='8*lsb'
.param tsw1='tpd+twait' tsw1end='tsw1+(nvref+1)*tstep'
.param tsw2=tsw1end tsw2end='tsw2+nlow*tstep'
.param tpdon=tsw2end tstop='tpdon+250n'

.func frac(x) = x - floor(x)

.include $ROOT/spice/detector.sp

* supplies, the bias cell on its own source
vaux vdd_aux 0 {vdd}
vbias vdd_bias 0 {vdd}
xbias vdd_bias 0 pd nbias bias
xdet vdd_aux 0 drain nbias pd pdb rst sel selb clk cmp detector

* gate_bias mirror on nbias, stand-in
cnbias nbias 0 20f

* comparator output into the next stage's input
ccmp cmp 0 5f

* binary search of the drain peak, one decision a step: each decision moves the
* peak by half the previous move, down when cmp is high. the last step of the
* first search repeats its first level, for the settling check.
bstep1 step1 0 v = floor((time-tsw1)/tstep)
bstep2 step2 0 v = floor((time-tsw2)/tstep)
bmove move 0 v = (frac((time-tsw1)/tstep) > 0.73 && frac((time-tsw1)/tstep) < 0.93) ?
+ (v(cmp) > vdd/2 ? -1 : 1) : 0
blev1 0 lev1 i = (v(step1) > -0.5 && v(step1) < nvref-0.5) ?
+ v(move)*span_vref*pow(2, -v(step1)-1)/6 : 0
clev1 lev1 0 1n
rlev1 lev1 0 1e12
blev2 0 lev2 i = (v(step2) > -0.5 && v(step2) < nlow-0.5) ?
+ v(move)*span_low*pow(2, -v(step2)-1)/6 : 0
clev2 lev2 0 1n
rlev2 lev2 0 1e12
bpk pk 0 v = time < tsw2 ? 2.2*vdd + (v(step1) < nvref-0.5 ? v(lev1) : 0) : 1.5*vdd + v(lev2)

* drain fixture standing in for pa_core: the first five harmonics of the stage's drain at
* code 7 and tt (peak 2.536 V, mean 1.102 V), scaled to the searched peak, and vdd while
* the pa is off in power-down. the strobe falls between two drain peaks.
brun run 0 v = (time > tpd && time < tpdon) ? 1 : 0
bshape shape 0 v = (1.1019 + 1.17*cos(2*pi*fr*time+1.0175) + 0.2697*cos(2*2*pi*fr*time+2.330)
+ + 0.1301*cos(3*2*pi*fr*time-1.3422) + 0.0132*cos(4*2*pi*fr*time-2.983)
+ + 0.0342*cos(5*2*pi*fr*time-2.388))/2.5357
bdrain dsrc 0 v = v(run)*v(pk)*v(shape) + (1-v(run))*vdd
rdrain dsrc drain 2
cdrain drain 0 0.5p

* logic controls standing in for dig_if, 100 ohm and 50 ps edges
vpd pd_s 0 pwl(0 {vdd} {tpd} {vdd} {tpd+50p} 0 {tpdon} 0 {tpdon+50p} {vdd})
rpd pd_s pd 100
vpdb pdb_s 0 pwl(0 0 {tpd} 0 {tpd+50p} {vdd} {tpdon} {vdd} {tpdon+50p} 0)
rpdb pdb_s pdb 100
vrst rst_s 0 pulse(0 {vdd} {tsw1} 50p 50p {tcyc-50p} {tstep} {nvref+1+nlow})
rrst rst_s rst 100
vclk clk_s 0 pulse(0 {vdd} {tsw1+2*tcyc} 50p 50p {tcyc-100p} {tstep} {nvref+1+nlow})
rclk clk_s clk 100
vsel sel_s 0 pwl(0 0 {tsw2} 0 {tsw2+50p} {vdd})
rsel sel_s sel 100
vselb selb_s 0 pwl(0 {vdd} {tsw2} {vdd} {tsw2+50p} 0)
rselb selb_s selb 100

.options method=gear reltol=1e-4
.tran 5p {tstop} 0 {tmax}

* searched peak, within span/2^n of the trip
.meas tran lev_vref find v(lev1) at='tsw1+nvref*tstep'
.meas tran lev_vref_low find v(lev2) at=tsw2end
.meas tran trip_v param='2.2*vdd+lev_vref'
.meas tran trip_error_lsb param='lev_vref/lsb'
.meas tran presence_trip_v param='1.5*vdd+lev_vref_low'

* hold against reference at the first strobe after pd falls and at the same peak later
.meas tran peak_first find v(xdet.peak) at='tsw1+2*tcyc-20p'
.meas tran ref_first find v(xdet.ref) at='tsw1+2*tcyc-20p'
.meas tran peak_late find v(xdet.peak) at='tsw1+nvref*tstep+2*tcyc-20p'
.meas tran ref_late find v(xdet.ref) at='tsw1+nvref*tstep+2*tcyc-20p'
.meas tran settle_error_lsb param='(peak_first-ref_first-peak_late+ref_late)/(0.4*lsb)'

* tap over the first acquisition and over the repeated one, and the presence level
* at the first step, against their settled values
.meas tran tap_first avg v(xdet.xpeak.tap) from='tsw1+tcyc' to='tsw1+2*tcyc'
.meas tran tap_late avg v(xdet.xpeak.tap) from='tsw1+nvref*tstep+tcyc' to='tsw1+nvref*tstep+2*tcyc'
.meas tran settle_tap_lsb param='(tap_first-tap_late)/(0.4*lsb)'
.meas tran low_first find v(xdet.xpeak.vref_low) at=tsw1
.meas tran low_late find v(xdet.xpeak.vref_low) at=tsw2end
.meas tran settle_vref_low_lsb param='(low_first-low_late)/(0.4*lsb)'

.meas tran iaux_run avg i(vaux) from=tsw1 to=tsw1end
.meas tran iaux_pd avg i(vaux) from='tpdon+150n' to=tstop
.meas tran idet_ua param='-iaux_run*1e6'
.meas tran idet_pd_ua param='-iaux_pd*1e6'

.save v(cmp) v(lev1) v(lev2) i(vaux) v(xdet.peak) v(xdet.ref) v(xdet.xpeak.tap) v(xdet.xpeak.vref_low)

.control
set num_threads=1
.endc

.end
