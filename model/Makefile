# model: the real-number model's self-checking bench
# A testbench that does not run or prints no count gets no line, and check exits 1.

IVERILOG ?= iverilog
VVP      ?= vvp
# under signoff, the run's own folder
BUILD    := $(or $(SIGNOFF_DIR),../build/model)
SRC      := colter_ladder_model.sv ../logic/trim_sar.sv

.PHONY: check clean
check:
	@mkdir -p $(BUILD)
	@{ $(IVERILOG) -g2012 -I ../logic -o $(BUILD)/tb_check.vvp $(SRC) tb_check.sv && $(VVP) -n $(BUILD)/tb_check.vvp; } \
	  > $(BUILD)/check.log 2>&1; \
	n=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $(BUILD)/check.log | tail -n 1); \
	if [ -n "$$n" ]; then echo "failures = $$n"; \
	else echo "check: the testbench printed no count: $(BUILD)/check.log" >&2; exit 1; fi

clean:
	rm -rf $(BUILD)
