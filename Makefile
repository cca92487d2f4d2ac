# Prairie-Strobe build and checks

BUILD := build
OSDI := $(BUILD)/model/vco_phase.osdi

.PHONY: all model layout merged layout-plot test rtl logic logic-netlist flow lock loop-cost spur signoff signoff-divider signoff-pll check plots phase-noise-plot crossings clean

all: model layout merged

# Compile the behavioural oscillator
model: $(OSDI)

$(OSDI): model/vco_phase.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# Draw the divider in Magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
GDS := $(BUILD)/gds/cmldiv.gds

layout: $(GDS)

$(GDS): layout/cmldiv.tcl layout/draw.tcl
	test -r $(MAGICRC)
	rm -f $@
	mkdir -p $(BUILD)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cmldiv.tcl < /dev/null > $(BUILD)/layout.log 2>&1 || { tail -20 $(BUILD)/layout.log; exit 1; }
	test -s $@
	@grep '^cmldiv:' $(BUILD)/layout.log

# Draw the clock buffer in Magic
CLKBUF_GDS := $(BUILD)/gds/clkbuf.gds

layout: $(CLKBUF_GDS)

$(CLKBUF_GDS): layout/clkbuf.tcl layout/draw.tcl
	test -r $(MAGICRC)
	rm -f $@
	mkdir -p $(BUILD)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/clkbuf.tcl < /dev/null > $(BUILD)/layout-clkbuf.log 2>&1 || { tail -20 $(BUILD)/layout-clkbuf.log; exit 1; }
	test -s $@
	@grep '^clkbuf:' $(BUILD)/layout-clkbuf.log

# Magic's extraction of the drawn cells, through signoff's own match, with
# the parallel units merged, which both configurations simulate. signoff
# extract reads a configuration's own extraction where it names one, so it
# is given signoff/divider.toml without its extracted keys.
MERGED := $(BUILD)/merged/cmldiv.spice $(BUILD)/merged/clkbuf.spice

merged: $(MERGED)

$(MERGED) &: $(GDS) $(CLKBUF_GDS) layout/merge.tcl ip/cmldiv.spice ip/clkbuf.spice signoff/divider.toml
	rm -rf $(BUILD)/merged $(BUILD)/extracted
	mkdir -p $(BUILD)/merged
	sed '/^extracted = /d' signoff/divider.toml > $(BUILD)/merged/magic.toml
	signoff extract $(BUILD)/merged/magic.toml cmldiv clkbuf --to $(BUILD)/extracted
	tclsh layout/merge.tcl $(BUILD)/extracted/cmldiv.spice $(BUILD)/merged/cmldiv.spice
	tclsh layout/merge.tcl $(BUILD)/extracted/clkbuf.spice $(BUILD)/merged/clkbuf.spice

# Synthesise the logic to the kit's standard cells at tt
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL := $(sort $(wildcard rtl/*.sv))
NETLIST := $(BUILD)/rtl/pll_logic.v

rtl: $(NETLIST)

# Latches fail the build both before and after mapping.
$(NETLIST): $(RTL)
	mkdir -p $(dir $@)
	test -r $(LIBERTY)
	TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/synth.log -p "\
	    read_slang $(RTL) --top pll_logic; \
	    synth -top pll_logic -flatten; \
	    select -assert-none t:\$$dlatch* t:\$$adlatch* t:\$$_DLATCH* t:\$$_SR_*; \
	    dfflibmap -liberty $(LIBERTY) -dont_use sky130_fd_sc_hd__lpflow_*; \
	    abc -liberty $(LIBERTY) -dont_use sky130_fd_sc_hd__lpflow_*; \
	    opt_clean; \
	    select -assert-none t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlr* t:\$$*; \
	    tee -o $(BUILD)/rtl/stat.txt stat -liberty $(LIBERTY); \
	    write_verilog -noattr $@.tmp"
	mv $@.tmp $@
	@awk '/cells$$/ && !done { print "cells:", $$1; done = 1 } /Chip area/ { print "area:", $$NF, "um2" }' $(BUILD)/rtl/stat.txt

# Run the logic testbench and the reset test
logic:
	tclsh benches/logic.tcl

# Run the same cases on the synthesised netlist
logic-netlist: rtl
	LOGIC_NETLIST=$(NETLIST) SIGNOFF_DIR=$(BUILD)/logic-netlist tclsh benches/logic.tcl

# Take the logic through the stock OpenROAD flow and time it at the slow and fast corners
flow:
	tclsh benches/flow.tcl

# Run the measurement tests
test:
	tclsh tests/run.tcl
	python3 tests/test_noise.py

# Run the transistor loop at the typical corner, with the supply power by block
lock: model merged
	signoff sim signoff/pll.toml loop --corner tt

# Measure the whole loop deck's CPU cost per simulated ns at tt, for
# cpu_s_per_ns in benches/loop.tcl
# Run it alone on an idle machine, since the constant must not carry load.
# It simulates the merged extraction of the drawn cells, as CI does, and
# LOOP_COST_OPTIONS=--schematic measures the schematics instead.
LOOP_COST_NS ?= 100
LOOP_COST_OPTIONS ?=

loop-cost: model merged
	LOOP_COST_NS=$(LOOP_COST_NS) signoff sim signoff/pll.toml loop --corner tt $(LOOP_COST_OPTIONS) --out $(BUILD)/loop_cost

# Run the reference spur bench at the typical corner
spur: merged
	signoff sim signoff/pll.toml pump --corner tt

# Run every sign-off check on every corner, for the IP and the drawn divider
# The two runs go side by side, and every ngspice of either goes through
# sweeps/bin/ngspice, which holds them to SIGNOFF_SLOTS at once, one a core
# of CI's machine. A bench runs its own decks a few at once, so the limiter,
# not the job counts, holds the total. Every run of the IP starts at once, and
# ten of the divider's mismatch samples, so the queue keeps every slot busy.
# A deck asks at its bench's priority: the loop bench's closed runs and the
# model bench's rounds, the longest chains, at 0 and 1, then the vco and pump
# benches, whose rounds each ask again, at 2 and 3, the gate bench at 4 and
# the quad samples at 6, which fill the slots that the IP's gate fault
# reruns, after every other check of the IP, leave free at the end.
SIGNOFF_SLOTS ?= 8
SLOT_DIR := $(CURDIR)/$(BUILD)/slots
# Find the simulator itself, never the limiter, even where sweeps/bin is
# already on PATH, or each deck would hold a slot while its copy waits.
NGSPICE := $(firstword $(filter-out $(CURDIR)/sweeps/bin/ngspice,$(foreach dir,$(subst :, ,$(PATH)),$(wildcard $(dir)/ngspice))))
LIMITED = PATH=$(CURDIR)/sweeps/bin:$$PATH SWEEP_NGSPICE=$(NGSPICE) SWEEP_SLOT_DIR=$(SLOT_DIR)

signoff: model layout merged
	rm -rf $(SLOT_DIR)
	@echo "signoff: at most $(SIGNOFF_SLOTS) ngspice at once, shared by both configurations"
	$(MAKE) --no-print-directory -j2 -O signoff-divider signoff-pll

signoff-divider: model layout merged
	$(LIMITED) SWEEP_SLOTS=$(SIGNOFF_SLOTS) signoff run signoff/divider.toml -j 10 --out $(BUILD)/signoff/divider

signoff-pll: model layout merged
	$(LIMITED) SWEEP_SLOTS=$(SIGNOFF_SLOTS) signoff run signoff/pll.toml -j 24

# Build, test and sign off, as CI does
check: model layout test rtl signoff
	@echo "pending items:"
	@cat signoff/pending

# Run the short block benches and the model at the crossings of the ranges
# These sweeps stay out of check. Every ngspice of the sweep goes through
# sweeps/bin/ngspice, which holds them to SWEEP_SLOTS at once across all the
# benches, because the model bench's characterisation starts three decks of
# its own. The quad bench runs from the divider's configuration, where
# quadrature is judged. Run them with make -k -j2 crossings so that a failed
# run does not stop the rest, and read the start, end and status of each run
# in build/crossings/runs.txt.
CROSSINGS := slow_cold fast_hot ss_passives_low ff_passives_high
CROSSING_DIR := $(BUILD)/crossings
CROSSING_RUNS := $(foreach bench,vco gate,$(CROSSINGS:%=crossing-%-$(bench))) \
	$(CROSSINGS:%=crossing-%-model) $(CROSSINGS:%=crossing-%-quad)
QUAD_SAMPLES ?= 2
SWEEP_SLOTS ?= 2

.PHONY: $(CROSSING_RUNS) $(CROSSINGS:%=crossing-%)

crossings: $(CROSSING_RUNS)
	@cat $(CROSSING_DIR)/runs.txt

$(CROSSINGS:%=crossing-%): crossing-%: crossing-%-vco crossing-%-gate crossing-%-model crossing-%-quad

$(CROSSING_RUNS): crossing-%: model merged
	@corner=$(firstword $(subst -, ,$*)); bench=$(lastword $(subst -, ,$*)); \
	config=sweeps/crossings.toml; options=; \
	if [ $$bench = quad ]; then config=sweeps/crossings_divider.toml; options="--samples $(QUAD_SAMPLES) -j 1"; fi; \
	mkdir -p $(CROSSING_DIR)/$$corner; \
	log=$(CROSSING_DIR)/$$corner/$$bench.log; \
	start=$$(date -u +%FT%TZ); echo "$$corner $$bench: started $$start, log $$log"; \
	PATH=$(CURDIR)/sweeps/bin:$$PATH SWEEP_NGSPICE=$(NGSPICE) SWEEP_SLOTS=$(SWEEP_SLOTS) \
	SWEEP_SLOT_DIR=$(CURDIR)/$(CROSSING_DIR)/slots PLL_JOBS=$(SWEEP_SLOTS) \
	signoff sim $$config $$bench --corner $$corner $$options \
	    --out $(CROSSING_DIR)/$$corner/$$bench > $$log 2>&1; status=$$?; \
	end=$$(date -u +%FT%TZ); \
	echo "$$corner $$bench $$start $$end status $$status" >> $(CROSSING_DIR)/runs.txt; \
	echo "$$corner $$bench: ended $$end with status $$status"; \
	exit $$status

# Redraw the datasheet plots from the last runs
plots:
	python3 doc/plots.py

# Redraw the phase-noise plot from the last model bench run at tt
phase-noise-plot:
	python3 doc/phase_noise.py

# Redraw the layout plot, with KLayout's Python module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-plot: layout
	$(KLAYOUT_PYTHON) doc/layout.py

clean:
	rm -rf $(BUILD)

# Measure the divider's share of quadrature at several tail currents
# Mismatch is on in the divider and its bias alone, with ten samples at tt
# for each factor and seed, one run after another (about 90 CPU minutes).
SCALING_DIR ?= $(BUILD)/divider_scaling
SCALING_FACTORS ?= 1 2 4
SCALING_SEEDS ?= default 2
SCALING_SAMPLES ?= 10

.PHONY: divider-scaling

divider-scaling:
	$(LIMITED) SWEEP_SLOTS=$(SWEEP_SLOTS) PLL_JOBS=1 \
	tclsh benches/divider_scaling.tcl all $(SCALING_DIR) $(SCALING_SAMPLES) "$(SCALING_SEEDS)" $(SCALING_FACTORS)
