# Sequencer testbench, d_cosim build and OpenROAD flow

LOGIC_BUILD := build/logic

# Keep the including Makefile's default goal
logic_default_goal := $(.DEFAULT_GOAL)

.PHONY: logic logic-run cosim flow

# Run the self-checking testbench and print its failure count
logic-run: $(LOGIC_BUILD)/almgyr_ctrl_tb.vvp
	vvp -n $<

# Fail when the testbench counts a failure or prints no count
logic: $(LOGIC_BUILD)/almgyr_ctrl_tb.vvp
	@vvp -n $< | tee $(LOGIC_BUILD)/almgyr_ctrl_tb.log
	@grep -qx 'failures = 0' $(LOGIC_BUILD)/almgyr_ctrl_tb.log || { echo "logic: testbench failed"; exit 1; }

$(LOGIC_BUILD)/almgyr_ctrl_tb.vvp: rtl/almgyr_ctrl.sv tb/almgyr_ctrl_tb.sv | $(LOGIC_BUILD)
	iverilog -g2012 -Wall -s almgyr_ctrl_tb -o $@ $^

# Build the sequencer for ngspice d_cosim
cosim: $(LOGIC_BUILD)/ctrl_cosim.vvp

$(LOGIC_BUILD)/ctrl_cosim.vvp: benches/ctrl_cosim.sv rtl/almgyr_ctrl.sv | $(LOGIC_BUILD)
	iverilog -g2012 -Wall -s ctrl_cosim -o $@ $^

# Place and route the sequencer
flow:
	bash flow/run.sh

$(LOGIC_BUILD):
	mkdir -p $@

.DEFAULT_GOAL := $(logic_default_goal)
