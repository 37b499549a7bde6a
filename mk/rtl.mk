IVERILOG ?= iverilog
RTL_BUILD ?= build/rtl
RTL_SOURCES := rtl/np_ctrl.sv rtl/np_ctrl_cosim.sv
RTL_COSIM := $(RTL_BUILD)/np_ctrl_cosim.vvp

.PHONY: rtl rtl-clean

rtl: $(RTL_COSIM)

$(RTL_COSIM): $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s np_ctrl_cosim -o $@ $(RTL_SOURCES)

rtl-clean:
	rm -f $(RTL_COSIM)
