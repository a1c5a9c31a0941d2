# ROUTED CONTROLLER
.PHONY: flow

flow:
	bash flow/run.sh
