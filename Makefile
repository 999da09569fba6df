# ============================================================================
# Makefile  hokan-mash build, benches and tests
# ============================================================================

PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp

SIGNOFF  ?= signoff
JOBS     ?= 4
CONFIG   := signoff/hokan_mash.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS  := tt_1v8_27c ss_1v7_105c ss_1v7_m40c ff_1v9_m40c

LOGIC_DIR := $(or $(SIGNOFF_DIR),build/logic)
RTL       := rtl/mash_cancel.sv

.PHONY: typ corners benches crossings sine test logic-bench logic-reset pytest

# ----------------------------------------------------------------------------
# Whole modulator on transistors
# ----------------------------------------------------------------------------

typ:
	$(SIGNOFF) sim $(CONFIG) modulator_dc --corner tt_1v8_27c --samples 0

# Every corner and the mismatch samples in one run, recorded with any misses
# before the exit status is passed on.
corners:
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) ota_dc modulator_dc -j $(JOBS) > runs/corners.txt 2>&1; \
	  status=$$?; cat runs/corners.txt; exit $$status

# Every other bench at every corner, with the mismatch samples of its rows
BENCHES := int1_step int_loop cmfb_loop bias_start sw_ron comp_decide int1_offset \
           powerup logic_bench logic_reset

benches:
	mkdir -p runs
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) -j $(JOBS) > runs/benches.txt 2>&1; \
	  status=$$?; cat runs/benches.txt; exit $$status

# Each block's shortest bench once at the crossings of the ranges, outside
# CI, recorded with any misses.
CROSSINGS        := ss_1v7_m40c_rclo,ss_1v7_105c_rclo,ff_1v7_105c,ff_1v9_m40c_rchi,ff_1v9_105c_rchi
CROSSING_BENCHES := bias_start ota_dc int1_step int_loop cmfb_loop comp_decide sw_ron modulator_dc

crossings:
	mkdir -p runs
	$(SIGNOFF) sim runs/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) > runs/crossings.txt 2>&1; \
	  status=$$?; cat runs/crossings.txt; exit $$status

# The whole modulator under a -6 dBFS sine, one corner after the other, each
# timed, recorded with any misses before the exit status is passed on.
SINE_CORNERS := tt_1v8_27c ss_1v7_105c

sine:
	mkdir -p runs
	( echo "# modulator_sine, whole modulator under a -6 dBFS sine, schematic, $$(date -u +%F)"; \
	  echo "# $(SIGNOFF) sim runs/sine.toml modulator_sine --corner CORNER, one thread, CPU time from /usr/bin/time"; \
	  status=0; \
	  for corner in $(SINE_CORNERS); do \
	    /usr/bin/time -f "$$corner cpu_s = %U" $(SIGNOFF) sim runs/sine.toml modulator_sine \
	      --corner $$corner -j 1 --out build/signoff/sine_$$corner || status=1; \
	  done; \
	  exit $$status ) > runs/sine.txt 2>&1; \
	status=$$?; cat runs/sine.txt; exit $$status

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
