# Controller logic

RTL_BUILD   := build/rtl
RTL_SOURCES := rtl/wlvm_ctrl.sv rtl/wlvm_cosim.sv
RTL_BENCH   := rtl/tb_wlvm_ctrl.sv
IVERILOG    ?= iverilog
VVP         ?= vvp

.PHONY: rtl rtl-test

rtl: $(RTL_BUILD)/wlvm_cosim.vvp

$(RTL_BUILD)/wlvm_cosim.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s wlvm_cosim -o $@ $(RTL_SOURCES)

$(RTL_BUILD)/tb_wlvm_ctrl.vvp: $(RTL_SOURCES) $(RTL_BENCH)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s tb_wlvm_ctrl -o $@ $(RTL_SOURCES) $(RTL_BENCH)

# Check the closing line as well as the exit status, so that a bench that stops early also fails.
rtl-test: $(RTL_BUILD)/tb_wlvm_ctrl.vvp
	rm -f $(RTL_BUILD)/tb_wlvm_ctrl.log
	$(VVP) -N -l $(RTL_BUILD)/tb_wlvm_ctrl.log $<
	grep -Eq '^[0-9]+ passed, 0 failed$$' $(RTL_BUILD)/tb_wlvm_ctrl.log
