# model: the real-number model's benches
# A testbench that does not run or prints no count gets no line, and check exits 1.

IVERILOG ?= iverilog
VVP      ?= vvp
# under signoff, the run's own folder
BUILD    := $(or $(SIGNOFF_DIR),../build/model)
SRC      := colter_ladder_model.sv ../logic/trim_sar.sv

LONG     := $(BUILD)/long
PYTHON   ?= python3

.PHONY: check long clean
check:
	@mkdir -p $(BUILD)
	@{ $(IVERILOG) -g2012 -I ../logic -o $(BUILD)/tb_check.vvp $(SRC) tb_check.sv && $(VVP) -n $(BUILD)/tb_check.vvp; } \
	  > $(BUILD)/check.log 2>&1; \
	n=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' $(BUILD)/check.log | tail -n 1); \
	if [ -n "$$n" ]; then echo "failures = $$n"; \
	else echo "check: the testbench printed no count: $(BUILD)/check.log" >&2; exit 1; fi

# a 1 ms multitone record in each mode, both side by side, against the model's AC; writes doc/model-long.md
# and ends non-zero on a missed tone
long:
	@mkdir -p $(LONG)
	@for m in 0 1; do $(IVERILOG) -g2012 -I ../logic -Ptb_long.MODE=$$m -o $(LONG)/tb_long_$$m.vvp \
	  colter_ladder_model.sv ../logic/trim_sar.sv tb_long.sv || exit 1; done
	@start=$$(date +%s); begin=$$(date -u +%F\ %H:%M); \
	  for m in 0 1; do (cd $(LONG) && $(VVP) -n tb_long_$$m.vvp +out=long_$$m.dat > long_$$m.log 2>&1; \
	    echo $$? > long_$$m.rc) & done; wait; \
	  for m in 0 1; do cat $(LONG)/long_$$m.log; test "$$(cat $(LONG)/long_$$m.rc)" = 0 || exit 1; done; \
	  $(PYTHON) ../measure/model_long.py $(LONG)/long_0.dat $(LONG)/long_1.dat --doc ../doc/model-long.md \
	    --run "$$begin UTC, $$(( $$(date +%s) - start )) s wall time for both records side by side, on the commit \
	\"$$(git log -1 --format=%s | cut -c1-80)\" ($$(git log -1 --format=%h))$$(git diff --quiet HEAD || echo ' with uncommitted changes')"

clean:
	rm -rf $(BUILD)
