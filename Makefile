# INGRA build and test

CORNER ?= tt
PYTHON ?= python3
JOBS ?= 4
BLOCKS := ring buffer prescaler counter pfd pump bias filter follower corrector

include rtl/logic.mk
include model/model.mk

# Loop model with register writes, for the fractional loop run
FRAC_MODEL_BINARY := $(MODEL_BUILD)/frac_harness
FRAC_MODEL_FLAGS  := $(subst --top-module model_harness,--top-module frac_harness,$(MODEL_VERILATOR_FLAGS))

.PHONY: all test test-python signoff lock tuning vco loop frac frac-model model-bench pump duty model-cases blocks \
	wires crossings jitter flow datasheet

all: logic model frac-model

# Run what CI runs
test: logic model frac-model test-python test-logic test-logic-sequencer test-logic-reset test-logic-modulator signoff

test-python:
	$(PYTHON) -m pytest -q

signoff: logic model frac-model
	signoff run signoff/ingra.toml

# Run the typical loop and plot its lock transient
lock: logic model
	$(PYTHON) bench/loop.py loop --corner tt --plot doc/lock_transient.png

# Measure every band at five control voltages and plot the tuning curves
tuning:
	$(PYTHON) bench/vco.py --corner tt --plot doc/tuning_curves.png

# Run one bench at one corner while designing
vco:
	$(PYTHON) bench/vco.py --corner $(CORNER)

loop: logic model
	$(PYTHON) bench/loop.py loop --corner $(CORNER)

frac: logic frac-model
	$(PYTHON) bench/loop.py frac --corner tt

model-bench: model
	$(PYTHON) bench/loop.py model --corner $(CORNER)

pump:
	$(PYTHON) bench/pump.py --corner $(CORNER)

duty:
	$(PYTHON) bench/duty.py --corner $(CORNER)

# Estimate the locked jitter at 7 GHz and plot the phase noise by source
jitter:
	$(PYTHON) bench/jitter.py --corner tt --plot doc/phase_noise.png

# Take the logic through the stock OpenROAD flow and print its slack and violations
flow:
	$(PYTHON) bench/flow.py

# Write the datasheet's tables from the last signoff run, naming it in RUN
datasheet:
	$(PYTHON) bench/datasheet.py --run "$(RUN)"

# Run the vco, model and duty benches with every wire load doubled, and write doc/wires.md
wires: model
	$(PYTHON) bench/wires.py --jobs $(JOBS)

# Run the block, vco and model benches at the crossings, and write doc/crossings.md
crossings: model
	$(PYTHON) bench/crossings.py --jobs $(JOBS)

# Fit the model at the three corners for the logic bench
model-cases:
	@for corner in tt slow fast; do \
		$(PYTHON) bench/fit.py --corner $$corner --out tests/cases || exit 1; \
	done

# Run every block bench at one corner
blocks:
	@for deck in bench/blocks/*.sp; do bench/blockrun $$deck $(CORNER) || exit 1; done

# Build the model with the register writes of the fractional loop run
frac-model: $(FRAC_MODEL_BINARY)

$(FRAC_MODEL_BINARY): $(LOGIC_SOURCES) $(MODEL_SOURCES) bench/frac_harness.sv rtl/lint.vlt model/lint.vlt
	@echo "model: building $@"
	@mkdir -p $(MODEL_BUILD)
	@cd $(MODEL_BUILD) && verilator $(FRAC_MODEL_FLAGS) --Mdir frac_obj_dir -o $@ \
		$(MODEL_ROOT)/rtl/lint.vlt $(MODEL_ROOT)/model/lint.vlt $(LOGIC_SOURCES) $(MODEL_SOURCES) \
		$(MODEL_ROOT)/bench/frac_harness.sv > frac_harness.log 2>&1 || { tail -30 frac_harness.log; exit 1; }
	@echo "model: fractional harness ready"
