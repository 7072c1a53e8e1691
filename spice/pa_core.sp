* drawn core: last driver stage, switch and bank
.subckt pa_core vrail vss vdd_aux in drv_off vgb b0 b1 b2 b3 gate drain
xdriver vrail vss in drv_off vgb gate drv_last
xswitch drain gate vss pa_switch
xbank vdd_aux vss drain b0 b1 b2 b3 pa_bank
.ends pa_core
