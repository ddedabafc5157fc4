# Build the r2r DAC's layout: every cell one GDS file, then merged.
#   make -f src/patap/blocks/r2r/cells/Makefile OUT=build/r2r/layout SIZING=build/r2r/sizing.json PYTHON=.venv/bin/python
# Targets:
#   all     the DAC's top (sizing "cell", r2r_dac_b<bits>): $(OUT)/<cell>.gds with the three cells below drawn
#           without their own rings (dac.cell_sizing: "own_ring" false), from $(OUT)/dac/sizing.json into
#           $(OUT)/dac/
#   core    the resistor core alone, in its own ring (r2r_rcore_b<bits>: ladder row, switches, its top)
#   buffer  the rail buffer alone, in its own ring (r2r_buffer_b<bits>: its two rows, its top)
#   vtoi    the V-to-I alone, in its own ring (sizing "vtoi" part's cell, vtoi_b<bits>), drawn by the V-to-I's own
#           generators from $(OUT)/vtoi/sizing.json, the r2r sizing's "vtoi" part
# patap.layout.build runs make -B (the default target): a cell depends on the generators' code as well as on
# $(SIZING), and is cheap to draw.
OUT ?= build/r2r/layout
SIZING ?= build/r2r/sizing.json
PYTHON ?= python3
PKG := patap.blocks.r2r.cells
VPKG := patap.blocks.vtoi.cells
NAMES := $(shell $(PYTHON) -c "import json,sys; from patap.blocks.r2r.cells.floorplan import core_cell; from patap.blocks.r2r.cells.buffer_plan import cell; s=json.load(open(sys.argv[1])); print(s['cell'], core_cell(s), cell(s), s['vtoi']['cell'])" $(SIZING))
CELL := $(word 1,$(NAMES))
CORE := $(word 2,$(NAMES))
BUFFER := $(word 3,$(NAMES))
VTOI := $(word 4,$(NAMES))
VSIZING := $(OUT)/vtoi/sizing.json
DSIZING := $(OUT)/dac/sizing.json
DVSIZING := $(OUT)/dac/vtoi/sizing.json
CORE_PARTS := ladder switches top
BUFFER_PARTS := buffer_pmos buffer_nmos buffer
VTOI_PARTS := pmos nmos rvi top
CORE_CELLS := $(CORE_PARTS:%=$(OUT)/cells/%.gds)
BUFFER_CELLS := $(BUFFER_PARTS:%=$(OUT)/cells/%.gds)
VTOI_CELLS := $(VTOI_PARTS:%=$(OUT)/vtoi/cells/%.gds)
DAC_CELLS := $(CORE_PARTS:%=$(OUT)/dac/cells/%.gds) $(BUFFER_PARTS:%=$(OUT)/dac/cells/%.gds) \
	$(VTOI_PARTS:%=$(OUT)/dac/vtoi/cells/%.gds) $(OUT)/dac/cells/dac.gds

.PHONY: all core buffer vtoi cells clean
all: $(OUT)/$(CELL).gds
core: $(OUT)/$(CORE).gds
buffer: $(OUT)/$(BUFFER).gds
vtoi: $(OUT)/$(VTOI).gds
cells: $(DAC_CELLS)

$(VSIZING): $(SIZING)
	@mkdir -p $(dir $@)
	$(PYTHON) -c "import json,sys; json.dump(json.load(open(sys.argv[1]))['vtoi'], open(sys.argv[2], 'w'), indent=1)" $(SIZING) $@

$(DSIZING): $(SIZING)
	@mkdir -p $(dir $@)
	$(PYTHON) -c "import json,sys; from patap.blocks.r2r.cells.dac import cell_sizing; json.dump(cell_sizing(json.load(open(sys.argv[1]))), open(sys.argv[2], 'w'), indent=1)" $(SIZING) $@

$(DVSIZING): $(DSIZING)
	@mkdir -p $(dir $@)
	$(PYTHON) -c "import json,sys; json.dump(json.load(open(sys.argv[1]))['vtoi'], open(sys.argv[2], 'w'), indent=1)" $(DSIZING) $@

$(OUT)/cells/%.gds: $(SIZING)
	$(PYTHON) -m $(PKG).$* --sizing $(SIZING) --out $@

$(OUT)/vtoi/cells/%.gds: $(VSIZING)
	$(PYTHON) -m $(VPKG).$* --sizing $(VSIZING) --out $@

$(OUT)/dac/cells/%.gds: $(DSIZING)
	$(PYTHON) -m $(PKG).$* --sizing $(DSIZING) --out $@

$(OUT)/dac/vtoi/cells/%.gds: $(DVSIZING)
	$(PYTHON) -m $(VPKG).$* --sizing $(DVSIZING) --out $@

$(OUT)/$(CORE).gds: $(CORE_CELLS)
	$(PYTHON) -m patap.layout.merge --top $(CORE) --out $@ $^

$(OUT)/$(BUFFER).gds: $(BUFFER_CELLS)
	$(PYTHON) -m patap.layout.merge --top $(BUFFER) --out $@ $^

$(OUT)/$(VTOI).gds: $(VTOI_CELLS)
	$(PYTHON) -m patap.layout.merge --top $(VTOI) --out $@ $^

$(OUT)/$(CELL).gds: $(DAC_CELLS)
	$(PYTHON) -m patap.layout.merge --top $(CELL) --out $@ $^

clean:
	rm -rf $(OUT)/cells $(OUT)/vtoi $(OUT)/dac $(OUT)/$(CELL).gds $(OUT)/$(CORE).gds $(OUT)/$(BUFFER).gds $(OUT)/$(VTOI).gds
