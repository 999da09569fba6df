# ============================================================================
# Makefile  hokan-mash build, benches and tests
# ============================================================================

PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp

SIGNOFF  ?= signoff
CONFIG   := signoff/hokan_mash.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS  := tt_1v8_27c ss_1v7_105c ss_1v7_m40c ff_1v9_m40c

LOGIC_DIR := $(or $(SIGNOFF_DIR),build/logic)
RTL       := rtl/mash_cancel.sv

.PHONY: typ corners test logic-bench logic-reset pytest

# ----------------------------------------------------------------------------
# Whole modulator on transistors
# ----------------------------------------------------------------------------

typ:
	$(SIGNOFF) sim $(CONFIG) modulator_dc --corner tt_1v8_27c --samples 0

# Every corner and the mismatch samples in one run, recorded with any misses
# before the exit status is passed on.
corners:
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) ota_dc modulator_dc > runs/corners.txt 2>&1; \
	  status=$$?; cat runs/corners.txt; exit $$status

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

logic-bench:
	mkdir -p $(LOGIC_DIR)
	rm -f $(LOGIC_DIR)/mash_cancel.vec $(LOGIC_DIR)/mash_cancel_tb.vvp
	PYTHONPATH=model $(PYTHON) -m hokanmash.logic_vectors $(LOGIC_DIR)/mash_cancel.vec
	$(IVERILOG) -g2012 -o $(LOGIC_DIR)/mash_cancel_tb.vvp $(RTL) rtl/tb/mash_cancel_tb.sv
	$(VVP) -n $(LOGIC_DIR)/mash_cancel_tb.vvp +vectors=$(LOGIC_DIR)/mash_cancel.vec

logic-reset:
	mkdir -p $(LOGIC_DIR)
	rm -f $(LOGIC_DIR)/mash_cancel_reset_tb.vvp
	$(IVERILOG) -g2012 -o $(LOGIC_DIR)/mash_cancel_reset_tb.vvp $(RTL) rtl/tb/mash_cancel_reset_tb.sv
	$(VVP) -n $(LOGIC_DIR)/mash_cancel_reset_tb.vvp

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

pytest:
	PYTHONPATH=model $(PYTHON) -m pytest -q tests

test: pytest
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
