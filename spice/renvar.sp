* renvar analog macro
.subckt renvar rf_in rf_out vdd_pa vdd_drv vdd_aux vss pd code0 code1 code2 code3
+ det_rst ref_sel cmp_clk cmp_out

* digital interface and power-down sequencer
xdig vdd_aux vss pd code0 code1 code2 code3 det_rst ref_sel cmp_clk cmp_in
+ pdi pdbi drv_off b0 b1 b2 b3 rst_i sel_i selb_i clk_i cmp_out dig_if

* bias
xbias vdd_aux vss pdi nbias bias
xgate_bias vdd_aux vss nbias pdi vgb gate_bias

* driver, switch and bank
xpre vdd_drv vss rf_in drv_off vrail drv_in drv_pre
xcore vrail vss vdd_aux drv_in drv_off vgb b0 b1 b2 b3 gate drain vss pa_core

* detector
xdet vdd_aux vss drain nbias pdi pdbi rst_i sel_i selb_i clk_i cmp_in detector

* feed and output network
xnet vdd_pa drain rf_out vss outnet

* estimated wire loads between blocks
xw_drv_in drv_in vss cparasitic c=15f
xw_vgb vgb vss cparasitic c=10f
xw_nbias nbias vss cparasitic c=10f
xw_drv_off drv_off vss cparasitic c=20f
xw_b0 b0 vss cparasitic c=10f
xw_b1 b1 vss cparasitic c=10f
xw_b2 b2 vss cparasitic c=15f
xw_b3 b3 vss cparasitic c=20f
xw_pdi pdi vss cparasitic c=15f
xw_pdbi pdbi vss cparasitic c=15f
xw_det rst_i vss cparasitic c=8f
xw_sel sel_i vss cparasitic c=8f
xw_selb selb_i vss cparasitic c=8f
xw_clk clk_i vss cparasitic c=8f
xw_cmp cmp_in vss cparasitic c=5f
.ends renvar
