# ============================================================================
# Makefile    netlists, simulations and tests of the Shuvik VCO
# ============================================================================
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON   ?= python3

CELLS    := shuvik_pair shuvik_varactor shuvik_band shuvik_tail shuvik_buf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCKS   := xfmr pair band varactor tail buf tail_enable

# xschem needs a writable ~/.xschem, and a shared undo file breaks parallel runs
XSCHEM_HOME := $(CURDIR)/build/xschem_home
XSCHEM      := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
               --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists sim test pytest signoff blocks clean

all: netlists

# ---- netlists ---------------------------------------------------------------
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(XSCHEM_HOME)/.xschem build/xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ---- simulation at typical --------------------------------------------------
sim: netlists
	signoff sim signoff/shuvik.toml tune --corner tt --samples 0
	$(PYTHON) -m shuvik.summary build/signoff/shuvik.sim.tune/spec/tune/tt

blocks: netlists
	@for bench in $(BLOCKS); do signoff sim signoff/shuvik.toml $$bench --corner tt || exit 1; done

# ---- tests ------------------------------------------------------------------
pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do echo "== signoff run $$config"; start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "signoff run $$config took $$(( $$(date +%s) - start )) s"; done

test: netlists pytest signoff

clean:
	rm -rf build
