renvar detector noise at the comparator input, an estimate from .noise
.param vdd=1.2
* one bank step of 0.021 vdd at the drain moves the comparator input by about 0.25 V per volt
* (det bench), so 5 mV is taken as one step at the comparator input
.param step_in=5m
.csparam step_in={step_in}
.csparam vdd={vdd}

* hold and reference tracking, as in the acquisition cycle: the drain sits at 2.2 vdd, where
* the follower carries the discharge current continuously instead of at the peaks
vaux vdd_aux 0 {vdd}
vdet vdd_det 0 {vdd}
vdrain drain 0 dc {2.2*vdd} ac 1
vlow low 0 0
vhigh high 0 {vdd}
xbias vdd_aux 0 low nbias bias
xgate_bias vdd_aux 0 nbias low vgb gate_bias
xpeak vdd_det 0 drain nbias low high low low low high peak ref det_peak
xw_peak peak 0 cparasitic c=5f
xw_ref ref 0 cparasitic c=5f

* preamp of the comparator at the held level, latch in reset
vinp inp 0 dc 0.55 ac 1
vinn inn 0 dc 0.55
xcmp vdd_det 0 inp inn low nbias cmp cmp_latch

* an rppd of the hold filter on a capacitor beside an ideal resistor, each of whose noise in the
* band integrates to kT/C; the probes' 1 Tohm sit far below the band
vprobe probe 0 dc 0 ac 1
rprobe probe rnode 1e12
xr rnode 0 0 rppd w=0.5e-6 l=50u b=0
xc rnode 0 cap_cmim w=6.3u l=6.3u
rprobe_ideal probe inode 1e12
rideal inode 0 25k
xc_ideal inode 0 cap_cmim w=6.3u l=6.3u

* KLU gives wrong .noise results
.options sparse

.control
set num_threads=1

* supply current of the detector while it tracks, bias cell apart
op

* noise below 10 kHz stays put through a calibration and acts as an offset
noise v(peak, ref) vdrain dec 20 10k 100g
noise v(xcmp.pa, xcmp.pb) vinp dec 20 10k 100g
noise v(rnode) vprobe dec 20 10k 100g
noise v(inode) vprobe dec 20 10k 100g

let det_ua = -op1.vdet#branch*1e6
let hold_uv = noise2.onoise_total*1e6
* the preamp's output noise over its own band, referred back through its gain at low frequency
let preamp_gain = noise3.onoise_spectrum[0]/noise3.inoise_spectrum[0]
let preamp_uv = noise4.onoise_total/preamp_gain*1e6
let rppd_uv = noise6.onoise_total*1e6
let ideal_uv = noise8.onoise_total*1e6

let sigma_uv = sqrt(hold_uv^2 + preamp_uv^2)
let margin = step_in*1e6/sigma_uv

* one-sided Gaussian tail, Abramowitz and Stegun 26.2.17
let t = 1/(1 + 0.2316419*margin)
let tail = exp(-margin^2/2)/sqrt(2*pi)*t*(0.319381530 + t*(-0.356563782 + t*(1.781477937
+ + t*(-1.821255978 + t*1.330274429))))
let rppd_ratio = rppd_uv/ideal_uv
echo "det_current_ua = $&det_ua"
echo "hold_noise_uv = $&hold_uv"
echo "preamp_noise_uv = $&preamp_uv"
echo "preamp_gain = $&preamp_gain"
echo "comparator_noise_uv = $&sigma_uv"
echo "step_over_noise = $&margin"
echo "wrong_decision_chance = $&tail"
echo "rppd_noise_ratio = $&rppd_ratio"
echo "note: a .noise estimate at a tracking operating point, the hold's sampling and the latch's own noise are not simulated"
.endc
.end
