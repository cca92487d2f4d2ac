# Prairie-Strobe build and checks

BUILD := build
OSDI := $(BUILD)/model/vco_phase.osdi

.PHONY: all model test lock signoff check plots clean

all: model

# Compile the behavioural oscillator
model: $(OSDI)

$(OSDI): model/vco_phase.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# Run the measurement tests
test:
	tclsh tests/run.tcl

# Run the transistor loop at the typical corner
lock: model
	signoff sim signoff/pll.toml loop --corner tt

# Run every sign-off check on every corner
signoff: model
	signoff run signoff/pll.toml

# Build, test and sign off, as CI does
check: model test signoff
	@echo "pending items:"
	@cat signoff/pending

# Redraw the datasheet plots from the last runs
plots:
	python3 doc/plots.py

clean:
	rm -rf $(BUILD)
