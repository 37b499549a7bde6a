IVERILOG ?= iverilog
RTL_BUILD ?= build/rtl
RTL_SOURCES := rtl/np_ctrl.sv rtl/np_ctrl_cosim.sv
RTL_COSIM := $(RTL_BUILD)/np_ctrl_cosim.vvp
MODEL_SOURCES := model/np_model_run.sv model/np_model.sv
MODEL_RUN := $(RTL_BUILD)/np_model_run.vvp

.PHONY: rtl model rtl-clean

rtl: $(RTL_COSIM)

# The model benches compile their own copy in their run folder; this build catches a broken model early.
model: $(MODEL_RUN)

$(MODEL_RUN): $(MODEL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s np_model_run -o $@ $(MODEL_SOURCES)

$(RTL_COSIM): $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s np_ctrl_cosim -o $@ $(RTL_SOURCES)

rtl-clean:
	rm -f $(RTL_COSIM) $(MODEL_RUN)
