# Prairie-Strobe build and checks

BUILD := build
OSDI := $(BUILD)/model/vco_phase.osdi

.PHONY: all model layout layout-plot test rtl logic logic-netlist lock signoff signoff-divider signoff-pll check plots clean

all: model layout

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

# Run the measurement tests
test:
	tclsh tests/run.tcl

# Run the transistor loop at the typical corner
lock: model
	signoff sim signoff/pll.toml loop --corner tt

# Run every sign-off check on every corner, for the IP and the drawn divider
# The two runs go side by side, the divider's on one core, so the IP's eight
# slots keep the long loop runs moving; each run's output is printed whole.
signoff: model layout
	$(MAKE) --no-print-directory -j2 -O signoff-divider signoff-pll

signoff-divider: model layout
	signoff run signoff/divider.toml -j 1 --out $(BUILD)/signoff/divider

signoff-pll: model layout
	signoff run signoff/pll.toml

# Build, test and sign off, as CI does
check: model layout test rtl signoff
	@echo "pending items:"
	@cat signoff/pending

# Redraw the datasheet plots from the last runs
plots:
	python3 doc/plots.py

# Redraw the layout plot, with KLayout's Python module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout-plot: layout
	$(KLAYOUT_PYTHON) doc/layout.py

clean:
	rm -rf $(BUILD)
