# ============================================================================
# layout.mk    drawn core: GDS, LVS schematic and picture
# ============================================================================
KLAYOUT     ?= klayout
# The kit's PCell library writes its preprocessed modules to the temporary folder under
# fixed names, so two KLayout runs at once (a fault build beside another) need their own.
KLAYOUT_TMP := $(CURDIR)/build/klayout_tmp
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$(KLAYOUT_TMP)
CORE_LEAVES := shuvik_pair shuvik_varactor shuvik_band shuvik_tail

.PHONY: layout layout-png

layout: build/gds/shuvik_core.gds build/core/shuvik_core.spice build/core/shuvik_core.pex.spice

build/gds/shuvik_core.gds: layout/shuvik_core_layout.py
	@mkdir -p build/gds $(KLAYOUT_TMP)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r $< -rd out=$@

build/core/shuvik_core.spice: spice/shuvik_core.spice $(CORE_LEAVES:%=build/xschem/%.spice)
	@mkdir -p build/core
	cat $^ > $@

# Magic writes a device a finger. Folding identical fingers with m keeps the netlist
# exact and makes the extracted VCO simulate about ten times faster.
build/core/shuvik_core.pex.spice: build/gds/shuvik_core.gds build/core/shuvik_core.spice layout/merge_fingers.py
	signoff extract -D pex= signoff/core.toml shuvik_core
	$(PYTHON) -m layout.merge_fingers build/extracted/shuvik_core.spice $@

layout-png: build/gds/shuvik_core.gds
	@mkdir -p $(KLAYOUT_TMP)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/shuvik_core_png.py -rd gds=$< -rd png=doc/shuvik_core_layout.png
