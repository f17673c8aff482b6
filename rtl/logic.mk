# Loop logic: co-simulation library, benches and lint

LOGIC_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LOGIC_BUILD  := $(LOGIC_ROOT)/build/logic
LOGIC_SOURCES := $(addprefix $(LOGIC_ROOT)/rtl/, \
	ingra_pkg.sv lock_detector.sv filter_control.sv ingra_registers.sv \
	calibration_table.sv trim_divider.sv fraction_bands.sv frac_modulator.sv sequencer.sv \
	ingra_logic.sv)
LOGIC_LIBRARY := $(LOGIC_BUILD)/logic_cosim.so

# Start every unknown bit at zero, so that co-simulation runs repeat exactly
LOGIC_VERILATOR_FLAGS := --top-module logic_cosim -Wall --x-assign 0 --x-initial 0

.PHONY: logic test-logic test-logic-sequencer test-logic-reset test-logic-modulator test-logic-cosim \
	lint-logic

logic: $(LOGIC_LIBRARY)

# Build the d_cosim library
# vlnggen names its library after the first .v source, so the wrapper is
# linked in under that extension. It also exits 0 on a failed build.
$(LOGIC_LIBRARY): $(LOGIC_SOURCES) $(LOGIC_ROOT)/rtl/logic_cosim.sv $(LOGIC_ROOT)/rtl/lint.vlt
	@echo "logic: building $@"
	@mkdir -p $(LOGIC_BUILD)
	@rm -rf $@ $(LOGIC_BUILD)/logic_cosim_obj_dir
	@ln -sf $(LOGIC_ROOT)/rtl/logic_cosim.sv $(LOGIC_BUILD)/logic_cosim.v
	@cd $(LOGIC_BUILD) && ngspice vlnggen -- $(LOGIC_VERILATOR_FLAGS) \
		$(LOGIC_ROOT)/rtl/lint.vlt $(LOGIC_SOURCES) logic_cosim.v > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	@test -f $@ || { tail -20 $(LOGIC_BUILD)/vlnggen.log; echo "logic: no library built"; exit 1; }
	@echo "logic: library ready"

# Run the lock detector bench
test-logic:
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -o $(LOGIC_BUILD)/lock_detector_tb $(LOGIC_SOURCES) \
		$(LOGIC_ROOT)/tb/lock_detector_tb.sv
	@vvp -n -l $(LOGIC_BUILD)/lock_detector_tb.log $(LOGIC_BUILD)/lock_detector_tb

# Run the sequencer bench
test-logic-sequencer:
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -o $(LOGIC_BUILD)/sequencer_tb $(LOGIC_SOURCES) \
		$(LOGIC_ROOT)/tb/sequencer_tb.sv
	@vvp -n -l $(LOGIC_BUILD)/sequencer_tb.log $(LOGIC_BUILD)/sequencer_tb

# Run the reset test
test-logic-reset:
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -o $(LOGIC_BUILD)/reset_test $(LOGIC_SOURCES) \
		$(LOGIC_ROOT)/tb/reset_test.sv
	@vvp -n -l $(LOGIC_BUILD)/reset_test.log $(LOGIC_BUILD)/reset_test

# Run the modulator bench
test-logic-modulator:
	@mkdir -p $(LOGIC_BUILD)
	@iverilog -g2012 -o $(LOGIC_BUILD)/frac_modulator_tb $(LOGIC_ROOT)/rtl/ingra_pkg.sv \
		$(LOGIC_ROOT)/rtl/frac_modulator.sv $(LOGIC_ROOT)/tb/frac_modulator_tb.sv
	@vvp -n -l $(LOGIC_BUILD)/frac_modulator_tb.log $(LOGIC_BUILD)/frac_modulator_tb

# Run the co-simulation check
test-logic-cosim: $(LOGIC_LIBRARY)
	@LOGIC_LIBRARY=$(LOGIC_LIBRARY) $(LOGIC_ROOT)/tb/run_cosim_check

lint-logic:
	@verilator --lint-only $(LOGIC_VERILATOR_FLAGS) $(LOGIC_ROOT)/rtl/lint.vlt \
		$(LOGIC_SOURCES) $(LOGIC_ROOT)/rtl/logic_cosim.sv
	@echo "logic: lint clean"
