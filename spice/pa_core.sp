* drawn core: last driver stage, switch and bank
* the switch's source strap has a port of its own, so that a bench can read the switch
* current, and renvar ties it to vss; the bank's drain joins the switch's drain inside
.subckt pa_core vrail vss vdd_aux in drv_off vgb b0 b1 b2 b3 gate drain switch_source
xdriver vrail vss in drv_off vgb gate drv_last
xswitch drain gate switch_source vss pa_switch
xbank vdd_aux vss drain b0 b1 b2 b3 pa_bank
.ends pa_core
