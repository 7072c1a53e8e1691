pa_switch alone: gate resistance and capacitance at 2.4 GHz, on-resistance
.param vdd=1.2

* gate at a dc level like the settled gate bias, drain at the supply
vgate gate_feed 0 dc 1.0 ac 1
vdrain drain 0 {vdd}
vsource source 0 0
xdut drain gate source 0 pa_switch

* computed wire resistance of the gate bus from its centre pad to the instances (doc/layout.rst),
* which the capacitance-only extraction leaves out
rgate_bus_wire gate_feed gate 0.28

* on-resistance with the gate at the settled high level and 50 mV drain
vgate_on gate_on 0 1.6
vdrain_on drain_on 0 0.05
xon drain_on gate_on 0 0 pa_switch

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let zin = -1/i(vgate)
let rg_ohm = real(zin)
let cg_pf = -1/(2*pi*2.4e9*imag(zin))*1e12
print rg_ohm cg_pf
op
let ron_ohm = 0.05/(-i(vdrain_on))
print ron_ohm
.endc
.end
