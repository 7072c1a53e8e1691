* feed inductor, series arm and l-section shunt
.subckt outnet vdd_pa drain rf_out vss
xlf vdd_pa drain ind_q10 l=3.0n

* series arm, resonator and l-section series leg in one inductor
xcs drain mid cap_cmim w=57.2e-6 l=57.2e-6
xcs_bottom mid vss cparasitic c=35f
xls mid rf_out ind_q10 l=4.3n

* l-section shunt, 50 ohm down to about 42 ohm at the drain
xcp rf_out vss cap_cmim w=19.7e-6 l=19.7e-6
xrf_wire rf_out vss cparasitic c=20f
.ends outnet
