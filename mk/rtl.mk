RTL_BUILD := build/rtl
LOGIC_BUILD := build/logic

.PHONY: rtl rtl-test rtl-synth

# Compiled controller for d_cosim
rtl: $(RTL_BUILD)/cal_ctrl.vvp

$(RTL_BUILD)/cal_ctrl.vvp: rtl/cal_ctrl.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -s cal_ctrl -o $@ $<

# Icarus benches and the reset test
rtl-test:
	bash tests/logic/run.sh

rtl-synth:
	mkdir -p $(LOGIC_BUILD)
	yosys -q -l $(LOGIC_BUILD)/synth.log -p "read_slang rtl/cal_ctrl.sv; synth -top cal_ctrl; tee -o $(LOGIC_BUILD)/synth_stat.txt stat"
