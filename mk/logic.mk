# LOGIC
.PHONY: logic

# Reset test of cal_ctrl and the cocotb bench around the model; fails on any unknown output or
# failing check
logic: venv
	bash tests/logic/run.sh tb_cal_ctrl_reset model_bench
	grep -q "^unknown_outputs = 0$$" build/logic/tb_cal_ctrl_reset.log
	grep -q "^failures = 0$$" build/logic/model_bench.log
