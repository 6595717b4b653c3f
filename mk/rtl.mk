# LOGIC
# The package goes first, since every module imports it.
RTL_DIR ?= rtl
RTL_BUILD ?= build/rtl
RTL_PACKAGE := $(RTL_DIR)/nowdq_pkg.sv
RTL_SOURCES := $(RTL_PACKAGE) $(filter-out $(RTL_PACKAGE),$(sort $(wildcard $(RTL_DIR)/*.sv)))

.PHONY: rtl-check rtl-icarus rtl-yosys

rtl-check: rtl-icarus rtl-yosys

# Any warning fails the check, as an error does.
rtl-icarus: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s nowdq_ctrl -o $(RTL_BUILD)/nowdq_ctrl.vvp $(RTL_SOURCES) > $(RTL_BUILD)/iverilog.log 2>&1 \
		|| { cat $(RTL_BUILD)/iverilog.log; exit 1; }
	@if [ -s $(RTL_BUILD)/iverilog.log ]; then cat $(RTL_BUILD)/iverilog.log; echo "rtl-icarus: warnings"; exit 1; fi
	@echo "rtl-icarus: clean"

# abc hangs where TMPDIR is long, so yosys gets /tmp. abc always calls the logic that it is
# handed combinational, since synth keeps the flip-flops out of it, so that one line is let pass.
rtl-yosys: $(RTL_SOURCES)
	mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -p "read_slang $(RTL_SOURCES); hierarchy -check -top nowdq_ctrl; synth -top nowdq_ctrl; check -assert" \
		> $(RTL_BUILD)/yosys.log 2>&1 || { tail -40 $(RTL_BUILD)/yosys.log; exit 1; }
	@if grep -i 'warning:' $(RTL_BUILD)/yosys.log | grep -v 'ABC: Warning: The network is combinational'; then echo "rtl-yosys: warnings"; exit 1; fi
	@grep -q 'Build succeeded: 0 errors, 0 warnings' $(RTL_BUILD)/yosys.log \
		|| { echo "rtl-yosys: read_slang did not report a clean build"; exit 1; }
	@echo "rtl-yosys: clean"
