* drawn core: last driver stage, switch and bank
* the switch's source strap and the bank's drain have ports of their own, so that a bench can
* read their currents, and renvar ties them to vss and to the drain
.subckt pa_core vrail vss vdd_aux in drv_off vgb b0 b1 b2 b3 gate drain switch_source
+ bank_drain
xdriver vrail vss in drv_off vgb gate drv_last
xswitch drain gate switch_source vss pa_switch
xbank vdd_aux vss bank_drain b0 b1 b2 b3 pa_bank
.ends pa_core
