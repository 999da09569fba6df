# ============================================================================
# Makefile  hokan-mash build, benches and tests
# ============================================================================

PYTHON     ?= python3
PYTHON_EXE ?= python3
IVERILOG   ?= iverilog
VVP        ?= vvp

SIGNOFF    ?= signoff

# One thread a process: NumPy's threads only spin beside the parallel runs
export OMP_NUM_THREADS      := 1
export OPENBLAS_NUM_THREADS := 1
export MKL_NUM_THREADS      := 1

JOBS       ?= 4
CONFIG     := signoff/hokan_mash.toml
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS    := tt_1v8_27c ss_1v7_105c ss_1v7_m40c ff_1v9_m40c

MAGIC      ?= magic
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout
# Subcells come before the cells that read them. A cell whose script is
# not written yet is left out.
CELLS      := ota_fc cmfb_sc int1 int2 comparator sw1 sw2 bias bias1
DRAWN      := $(filter $(basename $(notdir $(wildcard layout/*.tcl))),$(CELLS))

LOGIC_DIR  := $(or $(SIGNOFF_DIR),build/logic)
RTL        := rtl/mash_cancel.sv

.PHONY: typ corners benches drawn crossings leak sine sine-record trim layout draw extract layout-plot test \
        logic-bench logic-reset logic-flow datasheet pytest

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

# The rows of every drawn cell in its own configuration, on the extraction,
# recorded with any misses. Each configuration runs even after another has
# missed, and the first failing status is passed on.
DRAWN_RUNS := int1:ota_dc,int1_step int2:int2_step comparator:comp_decide \
              sw1:sw_ron sw2:sw_ron bias:bias_start

drawn:
	mkdir -p runs
	status=0; \
	for run in $(DRAWN_RUNS); do \
	  config=$${run%%:*}; benches=$$(echo $${run#*:} | tr , ' '); \
	  $(SIGNOFF) sim signoff/$$config.toml $$benches -j $(JOBS); code=$$?; \
	  [ $$status -ne 0 ] || status=$$code; \
	done > runs/drawn.txt 2>&1; \
	cat runs/drawn.txt; exit $$status

# Each block's shortest bench once at the crossings of the ranges, outside
# CI, recorded with any misses.
CROSSINGS        := ss_1v7_m40c_rclo,ss_1v7_105c_rclo,ff_1v7_105c,ff_1v9_m40c_rchi,ff_1v9_105c_rchi
CROSSING_BENCHES := bias_start ota_dc int1_step int_loop cmfb_loop comp_decide sw_ron modulator_dc

crossings:
	mkdir -p runs
	$(SIGNOFF) sim runs/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) \
	  --samples 0 -j $(JOBS) > runs/crossings.txt 2>&1; \
	  status=$$?; cat runs/crossings.txt; exit $$status

# The first integrator's own leak at held levels of +-0.2, 0.4 and 0.6 V,
# at every corner, recorded with any misses.
leak:
	mkdir -p runs
	$(SIGNOFF) sim runs/leak.toml int1_leak -j $(JOBS) > runs/leak.txt 2>&1; \
	  status=$$?; cat runs/leak.txt; exit $$status

# The whole modulator under a -6 dBFS sine, 4096 cycles, on the drawn first
# integrator. The two corners run side by side on one thread each, each
# timed, and the record keeps any misses before the exit status is passed on.
# The spectrum plot of the datasheet is drawn from the same records.
SINE_CORNERS := tt_1v8_27c ss_1v7_105c

sine:
	mkdir -p runs build/sine
	for corner in $(SINE_CORNERS); do \
	  ( /usr/bin/time -f "$$corner cpu_s = %U" $(SIGNOFF) sim runs/sine.toml modulator_sine \
	      --corner $$corner -j 1 --out build/signoff/sine_$$corner \
	      > build/sine/$$corner.txt 2>&1; echo $$? > build/sine/$$corner.status ) & \
	done; \
	wait
	$(MAKE) -s sine-record

# The record and the plot of the last make sine
SINE_RUN = build/signoff/sine_$(1)/spec/modulator_sine/$(1)

sine-record:
	( echo "# modulator_sine, whole modulator under a -6 dBFS sine, every drawn cell extracted"; \
	  echo "# signoff sim runs/sine.toml modulator_sine --corner CORNER, one thread, CPU time from /usr/bin/time"; \
	  for corner in $(SINE_CORNERS); do \
	    echo "[$$corner]"; \
	    echo "date = $$(date -u -r build/sine/$$corner.status +%Y%m%d)"; \
	    echo "status = $$(cat build/sine/$$corner.status)"; \
	    cat build/signoff/sine_$$corner/spec/modulator_sine/$$corner/post.log; \
	    grep "cpu_s = " build/sine/$$corner.txt | sed "s/^$$corner //"; \
	  done ) > runs/sine.txt
	cat runs/sine.txt
	for corner in $(SINE_CORNERS); do test "$$(cat build/sine/$$corner.status)" = 0 || exit 1; done
	$(PYTHON) bench/sine_plot.py doc/sine_spectrum.png \
	  $(foreach corner,$(SINE_CORNERS),$(corner)=$(call SINE_RUN,$(corner)))

# The trim search on the model at one corner of the locked file: block fits
# on transistors, a 262,144-cycle model record and the least-noise code.
LOCKED_CORNERS := $(shell $(PYTHON) -c 'import tomllib; print(" ".join(c["name"] for c in tomllib.load(open("signoff/hokan_mash.limits.toml", "rb"))["corner"]))')
TRIM_DIR       := build/trim

trim: $(LAYOUT_DIR)/int1.gds
	@test -n "$(CORNER)" || { echo "trim: give a corner, CORNER=NAME, one of: $(LOCKED_CORNERS)" >&2; exit 2; }
	@case " $(LOCKED_CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "trim: unknown corner '$(CORNER)', the corners are: $(LOCKED_CORNERS)" >&2; exit 2 ;; esac
	rm -rf $(TRIM_DIR)/$(CORNER)
	mkdir -p $(TRIM_DIR)
	$(SIGNOFF) sim $(CONFIG) model_sndr --corner $(CORNER) --samples 0 -j 1 \
	  --out $(TRIM_DIR)/$(CORNER) > $(TRIM_DIR)/$(CORNER).log 2>&1 || \
	  { cat $(TRIM_DIR)/$(CORNER).log; exit 1; }
	@awk -F' = ' '/^code = /{code = $$2} /^sndr_trim_db = /{trimmed = $$2} \
	  /^sndr_untrim_db = /{untrimmed = $$2} \
	  END {if (code == "" || trimmed == "" || untrimmed == "") {print "trim: no figures in " FILENAME > "/dev/stderr"; exit 1} \
	  printf "%s: trim code %s, model SNDR %s dB with it and %s dB at code 0\n", corner, code, trimmed, untrimmed}' \
	  corner=$(CORNER) $(TRIM_DIR)/$(CORNER)/spec/model_sndr/$(CORNER)/command.log

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Every cell is drawn from the kit's device generators in a folder of its
# own, so that no two scripts share a generated device's .mag. Magic returns
# success after a script error, so each GDS is removed first and must exist
# afterwards.

layout:
	mkdir -p $(LAYOUT_DIR)
	for cell in $(DRAWN); do $(MAKE) -s draw CELL=$$cell || exit 1; done

draw:
	rm -rf $(LAYOUT_DIR)/$(CELL) $(LAYOUT_DIR)/$(CELL).gds
	mkdir -p $(LAYOUT_DIR)/$(CELL)
	( cd $(LAYOUT_DIR)/$(CELL) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../layout/$(CELL).tcl > $(CELL).log 2>&1 )
	test -s $(LAYOUT_DIR)/$(CELL)/$(CELL).gds || { cat $(LAYOUT_DIR)/$(CELL)/$(CELL).log; \
	  echo "layout: $(CELL).gds was not written" >&2; exit 1; }
	cp $(LAYOUT_DIR)/$(CELL)/$(CELL).gds $(LAYOUT_DIR)/$(CELL).gds

# The benches need the drawn cells, and redraw them only when a script
# is newer than the last drawing.
$(LAYOUT_DIR)/int1.gds: $(wildcard layout/*.tcl)
	$(MAKE) layout

typ corners benches drawn crossings leak sine: $(LAYOUT_DIR)/int1.gds

extract: layout
	for config in $(foreach run,$(DRAWN_RUNS),$(firstword $(subst :, ,$(run)))); do \
	  $(SIGNOFF) extract signoff/$$config.toml || exit 1; \
	done

# One picture a drawn cell except the two subcells, which show in int1
PLOTTED := $(filter-out ota_fc cmfb_sc,$(DRAWN))

layout-plot: $(LAYOUT_DIR)/int1.gds
	for cell in $(PLOTTED); do \
	  $(PYTHON_EXE) layout/plot.py $(LAYOUT_DIR)/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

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

# The stock flow of the cancellation logic, with its slack at the slow and
# fast corners
logic-flow:
	bash flow/run.sh

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# From the last whole signoff run of each configuration and the record of
# make sine. SIGNOFF_RUNS points it at the runs of another tree.
SIGNOFF_RUNS ?= build/signoff

datasheet:
	PYTHONPATH=model $(PYTHON) -m hokanmash.datasheet --signoff $(SIGNOFF_RUNS) --out doc

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

pytest:
	PYTHONPATH=model $(PYTHON) -m pytest -q tests

test: pytest layout
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
