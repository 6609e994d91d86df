# ============================================================================
# Makefile    netlists, simulations and tests of the Shuvik VCO
# ============================================================================
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON   ?= python3

CELLS    := shuvik_pair shuvik_varactor shuvik_band shuvik_tail shuvik_buf shuvik_div
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS   := xfmr pair band varactor tail buf div
BLOCKS_CONFIG := bench/blocks/blocks.toml

# xschem needs a writable ~/.xschem, and a shared undo file breaks parallel runs
XSCHEM_HOME := $(CURDIR)/build/xschem_home
XSCHEM      := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
               --tcl 'set top_is_subckt 1; set undo_type memory'

CROSSINGS := bench/crossings/crossings.toml
CROSSINGS_CORE := bench/crossings/crossings_core.toml
# The transformer and pair benches use neither the supply nor the kit's passives, so at a
# crossing they repeat a locked corner.
CROSS_BLOCKS := band varactor tail buf tail_enable div
JOBS      ?= 4

.PHONY: all netlists cosim afc-long search-crossings tables sim test pytest rules signoff blocks crossings transformer pins plots results clean
.DEFAULT_GOAL := all

include layout/layout.mk

all: netlists layout cosim

# ---- search logic for the afc bench -----------------------------------------
COSIM := build/afc/shuvik_afc_cosim.vvp

cosim: $(COSIM)

$(COSIM): afc/rtl/shuvik_afc.sv bench/afc_cosim.sv
	@mkdir -p build/afc
	iverilog -g2012 -o $@ $^

# ---- netlists ---------------------------------------------------------------
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(XSCHEM_HOME)/.xschem build/xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# decks for the schematic leaves, with hierarchical inner-net names
build/bench/%.sp: bench/%.sp
	@mkdir -p build/bench
	sed -E 's/(xcore|x1|x2)\.(xvar|xband|xtail)_/\1.\2./g' $< > $@

# ---- transformer -------------------------------------------------------------
# Stacked 2:3 turns, TopMetal2 over TopMetal1; writes the committed subcircuit
transformer:
	$(PYTHON) -m shuvik.transformer --style stacked --outer 277 --width 14 --spacing 3 \
	  --turns 2 3 --layers TopMetal2 TopMetal1 --out spice/shuvik_xfmr.spice

# ---- simulation at typical --------------------------------------------------
sim: netlists layout
	signoff sim signoff/shuvik.toml tune --corner tt --samples 0
	$(PYTHON) -m shuvik.summary build/signoff/shuvik.sim.tune/spec/tune/tt

blocks: netlists build/bench/tune.sp build/bench/tail_enable.sp
	@for bench in $(BLOCKS); do signoff sim $(BLOCKS_CONFIG) $$bench --corner tt || exit 1; done

# ---- crossings, outside CI ---------------------------------------------------
# Block benches at every crossing, whole-VCO tune on the extracted core at the passive crossings
crossings: netlists layout build/bench/tail_enable.sp
	@mkdir -p build/crossings
	signoff sim $(CROSSINGS) $(CROSS_BLOCKS) -j $(JOBS) --out build/crossings/blocks \
	  > build/crossings/blocks.log 2>&1; status=$$?; cat build/crossings/blocks.log; exit $$status
	@for corner in ss_bcs ff_wcs; do \
	  signoff sim $(CROSSINGS_CORE) tune --corner $$corner --out build/crossings/tune_$$corner \
	    > build/crossings/tune_$$corner.log 2>&1; status=$$?; \
	  cat build/crossings/tune_$$corner.log; [ $$status -eq 0 ] || exit 1; done

# ---- band search at the supply crossings, outside CI ---------------------------
# Tune on the extracted core at the supply and temperature ends that the locked
# corners do not pair with each process, band tables from those runs, then the
# logic bench on every table with the fine sweep at every phase of clk_div.
SEARCH_CROSSINGS := tt_low_cold tt_low_hot tt_high_cold tt_high_hot \
                    ss_high_cold ss_high_hot ff_low_cold ff_low_hot
SEARCH_SOURCE    := the tune runs of bench/crossings/search_tune.toml (signoff sim, one a corner) of the commit that adds this table

search-crossings: netlists layout
	@mkdir -p build/search_crossings
	signoff sim bench/crossings/search_tune.toml tune -j $(JOBS) --out build/search_crossings/runs \
	  > build/search_crossings/tune.log 2>&1; status=$$?; tail -3 build/search_crossings/tune.log; exit $$status
	$(PYTHON) -m shuvik.band_table build/search_crossings/runs/spec/tune \
	  --corners $(SEARCH_CROSSINGS) --source "$(SEARCH_SOURCE)" --out afc/tables
	AFC_EVERY_PHASE=1 SIGNOFF_DIR=build/search_crossings/logic sh afc/run_logic.sh \
	  | grep -v '^miss' | tee build/search_crossings/logic.log

# ---- search in the longest window, outside CI ---------------------------------
# About 11 us of the whole VCO a corner: hours of CPU each
afc-long: netlists layout cosim
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/shuvik.toml afc_long --corner $$corner --out build/afc_long/$$corner \
	    > build/afc_long_$$corner.log 2>&1; status=$$?; \
	  grep "^afc_long" build/afc_long_$$corner.log; [ $$status -eq 0 ] || exit 1; done

# ---- pin figures at every corner, for the datasheet -------------------------
pins: netlists layout
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
	  signoff sim signoff/shuvik.toml pins --corner $$corner --out build/pins/$$corner \
	    | grep "^pins" || exit 1; done

# ---- datasheet plots, from the folders of a whole sign-off run ----------------
RUNS ?= build/signoff/shuvik/spec
plots: layout-png
	$(PYTHON) -m shuvik.plots --tune $(RUNS)/tune/tt --model $(RUNS)/model/tt \
	  --startup $(RUNS)/startup/ss_hot_band_7_vtune_1.0 --transformer spice/shuvik_xfmr.spice --out doc

# ---- band tables of the search's testbench, from the same run's tune folders ----
SOURCE ?= the tune runs in $(RUNS)
tables:
	$(PYTHON) -m shuvik.band_table $(RUNS)/tune --source "$(SOURCE)" --out afc/tables

# ---- datasheet table of every row, from the same run ------------------------
results:
	$(PYTHON) -m shuvik.results signoff/shuvik.toml $(RUNS)/values.csv doc/results.rst

# ---- tests ------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

# own checks of LU.b and the wide-metal spacing rules on the drawn core
rules: build/gds/shuvik_core.gds
	$(PYTHON) -m layout.rules $<

# bash's time counts the CPU of every simulation that signoff waits for
signoff: SHELL := /bin/bash
signoff: netlists layout cosim
	@for config in $(CONFIGS); do echo "== signoff run $$config"; \
	  TIMEFORMAT="signoff run $$config: %R s wall, %U s user, %S s system"; \
	  time signoff run $$config || exit 1; done

test: netlists layout cosim pytest rules signoff

clean:
	rm -rf build
