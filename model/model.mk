# Loop model: Verilator build and self-check

MODEL_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
MODEL_BUILD := $(MODEL_ROOT)/build/model

# The model runs the logic as it stands, so take its source list
ifndef LOGIC_SOURCES
include $(MODEL_ROOT)/rtl/logic.mk
endif

MODEL_SOURCES := $(addprefix $(MODEL_ROOT)/model/, model_pkg.sv bench_pkg.sv pfd_model.sv pump_model.sv \
	filter_model.sv follower_model.sv ring_model.sv ingra_model.sv plant_driver.sv model_harness.sv)
MODEL_BINARY  := $(MODEL_BUILD)/ingra_model
MODEL_EXAMPLE := $(MODEL_ROOT)/tests/cases/model_example.txt
MODEL_JOBS    ?= 4

# The logic bench takes the blocks and its own top in place of the harness
LOGIC_BENCH_SOURCES := $(filter-out %/model_harness.sv,$(MODEL_SOURCES)) $(MODEL_ROOT)/model/logic_bench.sv
LOGIC_BENCH_BINARY  := $(MODEL_BUILD)/logic_bench
PYTHON ?= python3

# Times are in seconds, resolved to 1 fs
MODEL_VERILATOR_FLAGS := --binary --timing --top-module model_harness --timescale 1s/1fs \
	-Wall --x-assign 0 --x-initial 0 -O3 -CFLAGS -O2 -j $(MODEL_JOBS)
LOGIC_BENCH_FLAGS := $(subst --top-module model_harness,--top-module logic_bench,$(MODEL_VERILATOR_FLAGS))

.PHONY: model model-check logic-bench logic-bench-build

model: $(MODEL_BINARY) $(LOGIC_BENCH_BINARY)

# Build the model with the logic
$(MODEL_BINARY): $(LOGIC_SOURCES) $(MODEL_SOURCES) $(MODEL_ROOT)/rtl/lint.vlt $(MODEL_ROOT)/model/lint.vlt
	@echo "model: building $@"
	@mkdir -p $(MODEL_BUILD)
	@cd $(MODEL_BUILD) && verilator $(MODEL_VERILATOR_FLAGS) --Mdir obj_dir -o $@ \
		$(MODEL_ROOT)/rtl/lint.vlt $(MODEL_ROOT)/model/lint.vlt $(LOGIC_SOURCES) $(MODEL_SOURCES) \
		> verilator.log 2>&1 || { tail -30 verilator.log; exit 1; }
	@echo "model: ready"

# Build the logic bench around the model
$(LOGIC_BENCH_BINARY): $(LOGIC_SOURCES) $(LOGIC_BENCH_SOURCES) $(MODEL_ROOT)/rtl/lint.vlt $(MODEL_ROOT)/model/lint.vlt
	@echo "model: building $@"
	@mkdir -p $(MODEL_BUILD)
	@cd $(MODEL_BUILD) && verilator $(LOGIC_BENCH_FLAGS) --Mdir bench_obj_dir -o $@ \
		$(MODEL_ROOT)/rtl/lint.vlt $(MODEL_ROOT)/model/lint.vlt $(LOGIC_SOURCES) $(LOGIC_BENCH_SOURCES) \
		> logic_bench.log 2>&1 || { tail -30 logic_bench.log; exit 1; }
	@echo "model: logic bench ready"

logic-bench-build: $(LOGIC_BENCH_BINARY)

# Run the logic bench on the fitted sets and the reset test
logic-bench: $(LOGIC_BENCH_BINARY)
	@cd $(MODEL_ROOT) && $(PYTHON) bench/logic.py

# Run the phase step on the example parameters, then refuse broken files
# The step runs 150 cycles, so that settling shows after the filter switch.
model-check: $(MODEL_BINARY)
	@mkdir -p $(MODEL_BUILD)/check
	@echo "model: phase step on $(MODEL_EXAMPLE)"
	@$(MODEL_BINARY) +scenario=step +params=$(MODEL_EXAMPLE) +out=$(MODEL_BUILD)/check +cycles=150 \
		+verilator+quiet > $(MODEL_BUILD)/check/step.log || { cat $(MODEL_BUILD)/check/step.log; exit 1; }
	@grep -E '^(lock_cycle|switch_cycle|switch_step_mv|settle_cycle|final_error_ps|error_ps_)' \
		$(MODEL_BUILD)/check/step.log
	@awk '$$1 == "lock_cycle" { lock = $$3 } $$1 == "settle_cycle" { settle = $$3 } \
		END { if (lock == "" || lock > 25 || settle == "" || settle > 140) { print "model: step check failed"; exit 1 } \
		print "model: locked by cycle 25 and settled within 20 ps over the last 10 cycles" }' \
		$(MODEL_BUILD)/check/step.log
	@grep -v '^tap_volts' $(MODEL_EXAMPLE) > $(MODEL_BUILD)/check/broken.txt
	@if $(MODEL_BINARY) +params=$(MODEL_BUILD)/check/broken.txt +out=$(MODEL_BUILD)/check \
		> $(MODEL_BUILD)/check/broken.log 2>&1; then echo "model: a file without tap_volts was read"; exit 1; fi
	@echo "model: a file without tap_volts is refused"
	@awk '$$1 == "frac_charge_s" { for (k = 2; k <= NF; k++) $$k = -$$k } { print }' $(MODEL_EXAMPLE) \
		> $(MODEL_BUILD)/check/falling.txt
	@if $(MODEL_BINARY) +params=$(MODEL_BUILD)/check/falling.txt +out=$(MODEL_BUILD)/check \
		> $(MODEL_BUILD)/check/falling.log 2>&1; then echo "model: a falling charge curve was read"; exit 1; fi
	@grep -q "frac_charge_s must rise" $(MODEL_BUILD)/check/falling.log \
		|| { cat $(MODEL_BUILD)/check/falling.log; exit 1; }
	@echo "model: a charge curve of the wrong sign is refused"
