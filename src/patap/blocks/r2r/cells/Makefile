# Build the R-2R resistor core's layout (the ladder and R_ref in one row): one GDS per cell, then merge into
# $(OUT)/r2r_rcore_b<bits>.gds.
#   make -f src/patap/blocks/r2r/cells/Makefile OUT=build/r2r/layout SIZING=build/r2r/sizing.json PYTHON=.venv/bin/python
# Not wired into the block (Block.cells stays None until the DAC's top is drawn); the tests run it through make.
OUT ?= build/r2r/layout
SIZING ?= build/r2r/sizing.json
PYTHON ?= python3
PKG := patap.blocks.r2r.cells
CELL := $(shell $(PYTHON) -c "import json,sys; from patap.blocks.r2r.cells.floorplan import core_cell; print(core_cell(json.load(open(sys.argv[1]))))" $(SIZING))
CELLS := $(OUT)/cells/ladder.gds $(OUT)/cells/switches.gds $(OUT)/cells/top.gds

.PHONY: all cells clean
all: $(OUT)/$(CELL).gds
cells: $(CELLS)

$(OUT)/cells/%.gds: $(SIZING)
	$(PYTHON) -m $(PKG).$* --sizing $(SIZING) --out $@

$(OUT)/$(CELL).gds: $(CELLS)
	$(PYTHON) -m patap.layout.merge --top $(CELL) --out $@ $(CELLS)

clean:
	rm -rf $(OUT)/cells $(OUT)/$(CELL).gds
