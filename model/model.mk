# REAL-NUMBER MODEL
MODEL_BUILD := build/model
MODEL_SOURCES := rtl/cal_sar.sv model/watdrive_model.sv

.PHONY: model-parameters cal-records

# The RTL bench and the records use the parameters of the typical corner, committed in model/.
model-parameters:
	$(SIGNOFF) sim signoff/watdrive.toml model --corner typical
	cp build/signoff/watdrive.sim.model/spec/model/typical/model_parameters.svh model/model_parameters.svh

cal-records: model-parameters
	@mkdir -p $(MODEL_BUILD)
	$(IVERILOG) -g2012 -I model -s cal_records -o $(MODEL_BUILD)/cal_records.vvp $(MODEL_SOURCES) model/cal_records.sv
	$(VVP) -n $(MODEL_BUILD)/cal_records.vvp > $(MODEL_BUILD)/cal_records.log
	$(PYTHON) model/records.py $(MODEL_BUILD)/cal_records.log doc/records.md
