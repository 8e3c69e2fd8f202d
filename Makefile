# colter-ladder: build, benches and tests

SHELL   := /bin/bash
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS   := ota runit trimbank tgate strongarm bias
NETS    := $(CELLS:%=build/xschem/%.spice)
BENCHES := logic flow model_check ota bank peaks cmp sensor sensing startup startup_ota model cal noise hd3 power \
	   noise2 hd3_2
CONFIG  := signoff/ladder.toml
PYTHON  ?= python3

.PHONY: all netlists logic layout layout-png benches codes mismatch-slow cal-crossings block-crossings clock-edges hd3-floor modes2-corners mode-change model-long table test pytest logic-test signoff clean
all: netlists logic benches table

netlists: $(NETS)
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o ../build/xschem $*.sch >../build/xschem/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*: see build/xschem/$*.log"; exit 1; }

logic:
	$(MAKE) -C logic synth

# the drawn cells: layout/CELL.tcl draws CELL in Magic and writes build/layout/CELL.gds; signoff/CELL.toml
# judges each alone
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN   := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
layout: $(DRAWN:%=build/layout/%.gds) build/layout/ota_merged.spice build/layout/tgate_merged.spice
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { echo "magic wrote no layout: see build/layout/$*.log"; exit 1; }

# the datasheet's pictures of the drawn cells, doc/CELL_layout.png (PNGSIZE_CELL: width and height in px)
PNGSIZE_ota := 1200 420
PNGSIZE_tgate := 720 576
layout-png: layout
	$(foreach c,$(DRAWN),$(PYTHON_EXE) layout/png.py $(c) $(or $(PNGSIZE_$(c)),800 600) &&) true

# Magic's extraction with its parallel fingers merged (184 devices into 43), which the filter's
# configurations simulate: a whole-circuit transient takes a quarter less time
build/layout/ota_merged.spice: build/layout/ota.gds layout/merge_fingers.py
	signoff extract signoff/ota.toml ota >build/layout/ota_extract.log 2>&1 \
	  || { cat build/layout/ota_extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/ota.spice $@

# the tgate unit's extraction written the same way: with m on every device line, ngspice carries the m of
# an array's X line (tgate m=K) into the kit's devices, which it skips on Magic's own lines
build/layout/tgate_merged.spice: build/layout/tgate.gds layout/merge_fingers.py
	signoff extract signoff/tgate.toml tgate >build/layout/tgate_extract.log 2>&1 \
	  || { cat build/layout/tgate_extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/tgate.spice $@

# every bench once at tt, as sign-off runs it (flow reads the run of the stock flow that `logic` made);
# the table is printed from the runs' figures. The benches
# that calibrate the whole circuit run without their 30 mismatch samples here (--samples 0); the
# comparator's and op-amp's run theirs (seconds each), for the sigma rows. `signoff run` runs them all.
LONG    := cal noise hd3 power noise2 hd3_2
benches: netlists logic layout
	@for b in $(BENCHES); do echo "== $$b"; \
	  signoff sim $(CONFIG) $$b --corner tt \
	    $$(case " $(LONG) " in *" $$b "*) echo --samples 0;; esac); \
	  test $$? -le 1 || exit 1; done

# 30 mismatch samples of the calibration at the slow corners, where the trim range is nearest its ends
# (review of the first cut, F7): outside CI, about an hour on 8 cores; doc/mismatch.md keeps them
mismatch-slow: netlists logic layout
	@for c in ss_hot ss_cold; do echo "== cal, 30 samples at $$c"; \
	  signoff sim $(CONFIG) cal --corner $$c --samples 30 --out build/mismatch_$$c \
	    | tee build/mismatch_$$c.log || exit 1; done
	$(PYTHON) measure/mismatch_table.py ss_hot ss_cold \
	  --run "$$(date -u +%F), on the commit \"$$(git log -1 --format=%s | cut -c1-80)\"$$(git diff --quiet HEAD || echo ' with uncommitted changes')"

# the cal bench at two crossings of MOS against passive corners near the trim range's ends: outside CI,
# two runs side by side; doc/crossings.md keeps the table
CXOUT := build/sim_D_cal_crossings
cal-crossings: netlists logic layout
	@start=$$(date +%s); signoff run -j 2 --out $(CXOUT) benches/cal_crossings.toml | tee $(CXOUT).log; \
	  status=$${PIPESTATUS[0]}; echo "wall time: $$(( $$(date +%s) - start )) s"; \
	  cat $(CXOUT)/spec/table.md; exit $$status

# each block's short bench at the crossings of benches/block_crossings.toml: outside CI, two runs side by
# side; doc/crossings.md keeps the table. A missed row ends the target non-zero after the table.
BXOUT := build/sim_D_block_crossings
block-crossings: netlists layout
	@start=$$(date +%s); signoff run -j 2 --out $(BXOUT) benches/block_crossings.toml | tee $(BXOUT).log; \
	  status=$${PIPESTATUS[0]}; echo "wall time: $$(( $$(date +%s) - start )) s"; \
	  cat $(BXOUT)/spec/table.md; exit $$status

# the whole circuit's calibration with 0.2 and 2 ns clock edges at tt and ss_cold, and the trim search alone
# with 2 ns edges on a 0.1 ns step at every corner: outside CI, about 26 minutes with two runs side by side;
# doc/clock-edges.md keeps the record, and a count or code that differs ends the target non-zero
CEOUT := build/sim_D_clock_edges
clock-edges: netlists logic layout
	@start=$$(date +%s); begin=$$(date -u +%F\ %H:%M); signoff run -j 2 --out $(CEOUT) benches/clock_edges.toml \
	  | tee $(CEOUT).log; status=$${PIPESTATUS[0]}; wall=$$(( $$(date +%s) - start )); echo "wall time: $$wall s"; \
	  $(PYTHON) measure/clock_edges_record.py $(CEOUT) --run "$$begin UTC, $$wall s wall time, two runs side by \
	side, on the commit \"$$(git log -1 --format=%s | cut -c1-80)\" ($$(git log -1 --format=%h))$$(git diff \
	--quiet HEAD || echo ' with uncommitted changes'); $$(tail -n 1 $(CEOUT).log)" || status=1; exit $$status

# the hd3 bench at tt with its input at 10 mVpp and at 1 Vpp, at three reltols, two runs side by side:
# outside CI, doc/hd3-floor.md keeps the table and names the loosest reltol whose floor is kept
HFOUT := build/hd3_floor
HD3_SMALL := 0.0025
HD3_FULL := 0.25
HD3_TOLERANCES := 1e-4,3e-4,1e-3
hd3-floor: netlists logic layout
	@start=$$(date -u +%H:%M); \
	  commit="the commit \"$$(git log -1 --format=%s | cut -c1-80) ...\" ($$(git log -1 --format=%h))$$(git diff --quiet HEAD || echo ' with uncommitted changes')"; \
	  signoff sim $(CONFIG) hd3 --corner tt --samples 0 -j 2 --out $(HFOUT) \
	    --at amplitude=$(HD3_SMALL),$(HD3_FULL) --at tolerance=$(HD3_TOLERANCES) | tee $(HFOUT).log; \
	  status=$${PIPESTATUS[0]}; \
	  $(PYTHON) measure/hd3_floor.py $(HFOUT) --small $(HD3_SMALL) --full $(HD3_FULL) --tolerances $(HD3_TOLERANCES) \
	    --run "$$(date -u +%F), $$start to $$(date -u +%H:%M) UTC, on $$commit" || status=1; \
	  exit $$status

# the ladder over the 32 codes at the four corners in both modes, for the datasheet's curves of the edge
# against the code (doc/plots.py): outside CI, about 5 minutes with two runs side by side
codes: netlists layout
	signoff sim benches/codes.toml sweep --at bw2=0,1 -j 2 --out build/codes

# the 2 MHz mode's noise2 and hd3_2 benches at every corner: outside CI, two runs side by side;
# doc/modes2-corners.md keeps the table, and a missed row ends the target non-zero after it
M2OUT := build/sim_D_modes2_corners
modes2-corners: netlists logic layout
	@start=$$(date +%s); begin=$$(date -u +%F\ %H:%M); signoff run -j 2 --out $(M2OUT) benches/modes2_corners.toml \
	  | tee $(M2OUT).log; status=$${PIPESTATUS[0]}; wall=$$(( $$(date +%s) - start )); echo "wall time: $$wall s"; \
	  $(PYTHON) measure/modes2_record.py $(M2OUT) --log $(M2OUT).log --run "$$begin UTC, $$wall s wall time, two runs side by side, \
	on the commit \"$$(git log -1 --format=%s | cut -c1-80)\" ($$(git log -1 --format=%h))$$(git diff \
	--quiet HEAD || echo ' with uncommitted changes'); $$(tail -n 1 $(M2OUT).log)" || status=1; exit $$status

# a 1 ms multitone record through the real-number model in each mode, against its own AC response: outside
# CI, about 9 minutes with the two records side by side; doc/model-long.md keeps the result
model-long:
	$(MAKE) -C model long

# BW2 raised and lowered again while filtering after calibration, at tt (benches/mode_change.toml): outside
# CI, about 18 minutes; the power bench in CI raises it only
mode-change: netlists logic layout
	signoff run --out build/sim_D_mode_change benches/mode_change.toml | tee build/sim_D_mode_change.log; \
	  exit $${PIPESTATUS[0]}

table:
	$(PYTHON) measure/table.py $(CONFIG)

test: pytest logic-test signoff

pytest: logic
	$(PYTHON) -m pytest -q tests

logic-test:
	$(MAKE) -C logic test test-gates

# every configuration in signoff/, the filter's own last: each prints its verdict as its last line
CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml)) $(CONFIG)
signoff: netlists logic layout
	@status=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || status=1; done; \
	  exit $$status

clean:
	rm -rf build
