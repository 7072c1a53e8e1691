* renvar_cal running in Icarus through d_cosim
* The logic's supply pin is kept for the macro's port list. Its levels come from the vdd parameter,
* so vdd draws no current here.
.subckt renvar_cal_cosim vdd clk rst_n start pd cmp code0 code1 code2 code3 det_rst cmp_clk ref_sel done cal_err

* inputs
ain [clk rst_n start pd cmp] [clk_d rst_n_d start_d pd_d cmp_d] cal_in
.model cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* logic, ports in the order of the module
acal [clk_d rst_n_d start_d pd_d cmp_d]
+ [code3_d code2_d code1_d code0_d det_rst_d cmp_clk_d ref_sel_d done_d cal_err_d] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/renvar_cal.vvp"] delay=50p

* outputs through a logic driver's source impedance
aout [code3_d code2_d code1_d code0_d det_rst_d cmp_clk_d ref_sel_d done_d cal_err_d]
+ [code3_v code2_v code1_v code0_v det_rst_v cmp_clk_v ref_sel_v done_v cal_err_v] cal_out
.model cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
rcode3 code3_v code3 100
rcode2 code2_v code2 100
rcode1 code1_v code1 100
rcode0 code0_v code0 100
rdet_rst det_rst_v det_rst 100
rcmp_clk cmp_clk_v cmp_clk 100
rref_sel ref_sel_v ref_sel 100
rdone done_v done 100
rcal_err cal_err_v cal_err 100
.ends
