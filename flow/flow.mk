# PLACE AND ROUTE OF THE CALIBRATION LOGIC
.PHONY: flow

flow:
	bash flow/run.sh
