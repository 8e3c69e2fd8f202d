# colter-ladder: netlists, logic, benches at the typical corner (`make`), and the tests (`make test`).
# Tools: xschem, ngspice, Yosys (read_slang), Icarus, python3 with numpy and pytest, and `signoff`.

SHELL   := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS   := ota runit trimbank tgate strongarm bias
NETS    := $(CELLS:%=build/xschem/%.spice)
BENCHES := logic ota bank cmp sensor startup startup_ota cal noise hd3 power
CONFIG  := signoff/ladder.toml
PYTHON  ?= python3

.PHONY: all netlists logic benches table test pytest logic-test signoff clean
all: netlists logic benches table

netlists: $(NETS)
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o ../build/xschem $*.sch >../build/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*: see build/xschem/$*.log"; exit 1; }

logic:
	$(MAKE) -C logic synth

# every bench once at tt, as sign-off runs it; the table is printed from the runs' figures. The benches
# that calibrate the whole circuit run without their 30 mismatch samples here (--samples 0); the
# comparator's and op-amp's run theirs (seconds each), for the sigma rows. `signoff run` runs them all.
LONG    := cal noise hd3 power
benches: netlists logic
	@for b in $(BENCHES); do echo "== $$b"; \
	  signoff sim $(CONFIG) $$b --corner tt \
	    $$(case " $(LONG) " in *" $$b "*) echo --samples 0;; esac); \
	  test $$? -le 1 || exit 1; done

table:
	$(PYTHON) measure/table.py $(CONFIG)

test: pytest logic-test signoff

pytest:
	$(PYTHON) -m pytest -q tests

logic-test:
	$(MAKE) -C logic test test-gates

signoff: netlists logic
	signoff run $(CONFIG)

clean:
	rm -rf build
