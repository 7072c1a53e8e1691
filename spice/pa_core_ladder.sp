* pa_core from its drawn leaves, with the computed resistance of every strap and route as a
* ladder of five sections between them (doc/layout.rst); ladder = 0 leaves a micro-ohm in
* each section
.param r_drain_strap=0.049 r_drain_route=0.0013 r_source_strap=0.055 r_gate_bus=0.28
+ r_gate_route=0.0084 r_bank_return=0.148

.subckt wire_ladder near far r=1
r1 near n1 {max(r / 5, 1e-6)}
r2 n1 n2 {max(r / 5, 1e-6)}
r3 n2 n3 {max(r / 5, 1e-6)}
r4 n3 n4 {max(r / 5, 1e-6)}
r5 n4 far {max(r / 5, 1e-6)}
.ends wire_ladder

.subckt pa_core_ladder vrail vss vdd_aux in drv_off vgb b0 b1 b2 b3 gate drain switch_source
xdriver vrail vss in drv_off vgb driver_gate drv_last_copy
xgate_route driver_gate gate wire_ladder r={ladder * r_gate_route}
xgate_bus gate switch_gate wire_ladder r={ladder * r_gate_bus}
xswitch switch_drain switch_gate source_strap vss pa_switch_copy
xdrain_strap switch_drain drain wire_ladder r={ladder * r_drain_strap}
xsource_strap source_strap switch_source wire_ladder r={ladder * r_source_strap}
xdrain_route drain bank_drain wire_ladder r={ladder * r_drain_route}
xbank vdd_aux bank_vss bank_drain b0 b1 b2 b3 pa_bank_copy
xbank_return bank_vss vss wire_ladder r={ladder * r_bank_return}
.ends pa_core_ladder
