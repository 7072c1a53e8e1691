pa_bank alone: unit capacitance and q at 2.4 GHz, every unit on against every unit off
.param vdd=1.2

* drain at its mean level, the supply
vdd_aux vdd_aux 0 {vdd}
von drain_on 0 dc {vdd} ac 1
voff drain_off 0 dc {vdd} ac 1
vcode_on code_on 0 {vdd}
vcode_off code_off 0 0
xon vdd_aux 0 drain_on code_on code_on code_on code_on pa_bank
xoff vdd_aux 0 drain_off code_off code_off code_off code_off pa_bank

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let w = 2*pi*2.4e9
let y_on = -i(von)
let y_off = -i(voff)
let y_step = y_on - y_off
let units = 15
let c_on_ff = imag(y_on)/w/units*1e15
let c_off_ff = imag(y_off)/w/units*1e15
let step_ff = imag(y_step)/w/units*1e15
let unit_q = imag(y_step)/real(y_step)
let on_q = imag(y_on)/real(y_on)
let off_share = c_off_ff/c_on_ff
print c_on_ff c_off_ff step_ff off_share unit_q on_q
.endc
.end
