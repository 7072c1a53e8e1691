pa_bank alone: unit Q at 2.4 GHz with every unit on, and the step of the first code
.param vdd=1.2

* metal the capacitance-only extraction leaves out, computed in doc/layout.rst: the TopMetal1
* return fed from one end, each unit's via stack and its metal5 riser to the bottom plate.
* rall is their series equivalent with every unit on, rone that of the farthest unit alone
.param rall=0.148 rone=1.11

vaux vdd_aux 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* code 15, the q of the bank is that of one unit
vdrain_all drain_all 0 dc {vdd} ac 1
rall0 high all0 100
rall1 high all1 100
rall2 high all2 100
rall3 high all3 100
rreturn_all return_all 0 {rall}
xall vdd_aux return_all drain_all all0 all1 all2 all3 pa_bank

* codes 1 and 0 for the step
vdrain_one drain_one 0 dc {vdd} ac 1
rone0 high one0 100
rone1 low one1 100
rone2 low one2 100
rone3 low one3 100
rreturn_one return_one 0 {rone}
xone vdd_aux return_one drain_one one0 one1 one2 one3 pa_bank

vdrain_none drain_none 0 dc {vdd} ac 1
rnone0 low none0 100
rnone1 low none1 100
rnone2 low none2 100
rnone3 low none3 100
rreturn_none return_none 0 {rone}
xnone vdd_aux return_none drain_none none0 none1 none2 none3 pa_bank

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let omega = 2*pi*2.4e9
let y_all = -i(vdrain_all)
let unit_q = imag(y_all)/real(y_all)
let bank_ff = imag(y_all)/omega*1e15
let step_ff = (imag(-i(vdrain_one)) - imag(-i(vdrain_none)))/omega*1e15
print unit_q bank_ff step_ff
.endc
.end
