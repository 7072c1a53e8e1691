# renvar_cal compiled for ngspice's d_cosim (ivlng), from the project root

IVERILOG ?= iverilog

.PHONY: rtl
rtl: build/rtl/renvar_cal.vvp

build/rtl/renvar_cal.vvp: rtl/renvar_cal.sv
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $<
