# CALIBRATION LOGIC
IVERILOG ?= iverilog
VVP ?= vvp
RTL_BUILD := build/rtl

.PHONY: rtl rtl-bench

rtl: $(RTL_BUILD)/cal_sar.vvp

# d_cosim loads this image through ngspice's ivlng, so cal_sar must be the only root.
$(RTL_BUILD)/cal_sar.vvp: rtl/cal_sar.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s cal_sar -o $@ rtl/cal_sar.sv

# The bench runs on the model's typical parameters in model/. Prints the two figures only, and fails when the bench cannot run or gives no report.
rtl-bench:
	@command -v $(IVERILOG) >/dev/null && command -v $(VVP) >/dev/null \
		|| { echo "rtl-bench: iverilog or vvp not found" >&2; exit 1; }
	@mkdir -p $(RTL_BUILD)
	@rm -f $(RTL_BUILD)/cal_sar_tb.vvp $(RTL_BUILD)/cal_sar_tb.log
	@$(IVERILOG) -g2012 -I model -s cal_sar_tb -o $(RTL_BUILD)/cal_sar_tb.vvp rtl/cal_sar.sv model/watdrive_model.sv tests/rtl/cal_sar_tb.sv
	@$(VVP) -n $(RTL_BUILD)/cal_sar_tb.vvp > $(RTL_BUILD)/cal_sar_tb.log 2>&1 \
		|| { echo "rtl-bench: vvp stopped, see $(RTL_BUILD)/cal_sar_tb.log" >&2; exit 1; }
	@grep -qE '^failures = [0-9]+$$' $(RTL_BUILD)/cal_sar_tb.log \
		&& grep -qE '^unknown_outputs = [0-9]+$$' $(RTL_BUILD)/cal_sar_tb.log \
		|| { echo "rtl-bench: no final report in $(RTL_BUILD)/cal_sar_tb.log" >&2; exit 1; }
	@grep -E '^(failures|unknown_outputs) = [0-9]+$$' $(RTL_BUILD)/cal_sar_tb.log
