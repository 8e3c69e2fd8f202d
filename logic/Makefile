# trim_sar: the stock flow, the routed netlist in transistors, and the testbench
# Run from the project root as `make -C logic TARGET`.

# the code SENSED takes at reset: nearest t0 at the typical corner
RESET_CODE ?= 12

MAKEFLAGS += --no-print-directory

BUILD   := ../build/logic
RTL     := trim_sar.sv
TB      := tb_trim_sar.sv
GATE_V  := $(BUILD)/trim_sar.v
SPICE   := $(BUILD)/trim_sar.spice
FLOW    := ../build/flow
FLOW_V  := $(FLOW)/results/sky130hd/trim_sar/base/6_final.v
YOSYS_V := $(BUILD)/yosys/trim_sar.v

YOSYS    ?= yosys
IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3

SC_HD    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  = $(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SP  = $(SC_HD)/spice/sky130_fd_sc_hd.spice
# The kit's cell models without power pins (USE_POWER_PINS undefined); FUNCTIONAL drops the specify
# blocks, UNIT_DELAY gives the flops 1 ns clock-to-Q so the testbench's half-period sampling is clean.
CELL_V   = $(SC_HD)/verilog/primitives.v $(SC_HD)/verilog/sky130_fd_sc_hd.v
CELL_DEF = -DFUNCTIONAL -DUNIT_DELAY=\#1

TB_PARAM = -Ptb_trim_sar.RESET_CODE=$(RESET_CODE)
# compile commands of the two testbenches (shared by test, test-gates and bench)
RTL_SIM  = $(IVERILOG) -g2012 $(TB_PARAM) -o $(BUILD)/tb_rtl.vvp $(RTL) $(TB)
GATE_SIM = $(IVERILOG) -g2012 -DGATES $(CELL_DEF) $(TB_PARAM) -o $(BUILD)/tb_gates.vvp \
           $(CELL_V) $(GATE_V) $(TB)
# the last `failures = N` of a log, or nothing
COUNT    = sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p'

.PHONY: all synth flow-bench yosys test test-gates bench clean check-pdk
.DELETE_ON_ERROR:

all: synth

synth: $(GATE_V) $(SPICE)

check-pdk:
	@test -f "$(LIBERTY)" || { echo "PDK_ROOT is unset or has no sky130_fd_sc_hd (looked for $(LIBERTY))" >&2; exit 1; }

$(BUILD):
	@mkdir -p $@

# rebuilt when RESET_CODE changes
$(BUILD)/params: FORCE | $(BUILD)
	@echo 'RESET_CODE=$(RESET_CODE)' | cmp -s - $@ || echo 'RESET_CODE=$(RESET_CODE)' > $@
FORCE:

# the routed block: what is routed is what the testbench and the whole circuit simulate
$(FLOW_V): $(RTL) flow.sh flow/config.mk flow/constraint.sdc $(BUILD)/params | check-pdk
	RESET_CODE=$(RESET_CODE) ./flow.sh

$(GATE_V): $(FLOW_V) routed_netlist.py | $(BUILD)
	$(PYTHON) routed_netlist.py $(FLOW_V) -o $@

$(SPICE): $(GATE_V) to_spice.py | check-pdk
	$(PYTHON) to_spice.py $(GATE_V) -o $@ --cells $(CELL_SP)

# figures from the flow's final reports; the flow runs first if its results are missing or stale
flow-bench: $(FLOW_V)
	$(PYTHON) flow_figures.py $(FLOW)

# abc hangs where TMPDIR is long and TERM unset: TMPDIR=/tmp
yosys: $(YOSYS_V:.v=.spice)
$(YOSYS_V): $(RTL) synth.tcl $(BUILD)/params | check-pdk
	@mkdir -p $(@D)
	TMPDIR=/tmp LIB=$(LIBERTY) SRC=$(RTL) OUT=$@ RESET_CODE=$(RESET_CODE) \
	    $(YOSYS) -q -l $(@D)/synth.log -c synth.tcl
	@grep -E '^ +[0-9]+ +[0-9.E+]+ +cells$$' $@.stat || true
$(YOSYS_V:.v=.spice): $(YOSYS_V) to_spice.py | check-pdk
	$(PYTHON) to_spice.py $< -o $@ --cells $(CELL_SP)

# the testbench on the RTL, then on the routed gates
test: | $(BUILD)
	$(RTL_SIM)
	$(VVP) -n $(BUILD)/tb_rtl.vvp

test-gates: $(GATE_V) | check-pdk
	$(GATE_SIM)
	$(VVP) -n $(BUILD)/tb_gates.vvp

# the logic bench: only `rtl_failures = N` and `gate_failures = N` reach stdout, and a testbench that
# prints no count gets no line and fails the target. The flow runs inside the recipe, so a failed flow
# loses the gate count and still reports the RTL one.
bench: | $(BUILD)
	@status=0; \
	{ $(RTL_SIM) && $(VVP) -n $(BUILD)/tb_rtl.vvp; } > $(BUILD)/bench_rtl.log 2>&1; \
	n=$$($(COUNT) $(BUILD)/bench_rtl.log | tail -n 1); \
	if [ -n "$$n" ]; then echo "rtl_failures = $$n"; \
	else echo "bench: the RTL testbench printed no count: $(BUILD)/bench_rtl.log" >&2; status=1; fi; \
	{ $(MAKE) --no-print-directory -s $(GATE_V) RESET_CODE=$(RESET_CODE) && $(GATE_SIM) \
	  && $(VVP) -n $(BUILD)/tb_gates.vvp; } > $(BUILD)/bench_gates.log 2>&1; \
	n=$$($(COUNT) $(BUILD)/bench_gates.log | tail -n 1); \
	if [ -n "$$n" ]; then echo "gate_failures = $$n"; \
	else echo "bench: the gate testbench printed no count: $(BUILD)/bench_gates.log" >&2; status=1; fi; \
	exit $$status

clean:
	rm -rf $(BUILD) $(FLOW)
