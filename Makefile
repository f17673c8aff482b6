# INGRA build and test

CORNER ?= tt
PYTHON ?= python3
BLOCKS := ring buffer prescaler counter pfd pump bias filter follower corrector

include rtl/logic.mk
include model/model.mk

.PHONY: all test test-python signoff lock tuning vco loop bringup blocks

all: logic model

# Run what CI runs
test: logic model test-python test-logic test-logic-sequencer test-logic-reset signoff

test-python:
	$(PYTHON) -m pytest -q

signoff: logic model
	signoff run signoff/ingra.toml

# Run the typical loop and plot its lock transient
lock: logic
	$(PYTHON) bench/loop.py --corner tt --plot doc/lock_transient.png

# Measure every band at five control voltages and plot the tuning curves
tuning:
	$(PYTHON) bench/vco.py --corner tt --plot doc/tuning_curves.png

# Run one bench at one corner while designing
vco:
	$(PYTHON) bench/vco.py --corner $(CORNER)

loop: logic
	$(PYTHON) bench/loop.py --corner $(CORNER)

# Close the loop on stand-ins, then swap in one transistor block at a time
BRINGUP_ORDER := filter follower bias pump pfd counter prescaler buffer ring corrector
bringup: logic
	@remaining="$(BRINGUP_ORDER)"; \
	for block in "" $(BRINGUP_ORDER); do \
		remaining=$$(echo $$remaining | sed "s/\b$$block\b//"); \
		standins=$$(echo $$remaining | tr ' ' ','); \
		echo "bringup: stand-ins [$$standins]"; \
		$(PYTHON) bench/loop.py --corner $(CORNER) --standins "$$standins" | grep -E '^(lock_cycle|settle_cycle)' \
			|| exit 1; \
	done

# Run every block bench at one corner
blocks:
	@for deck in bench/blocks/*.sp; do bench/blockrun $$deck $(CORNER) || exit 1; done
