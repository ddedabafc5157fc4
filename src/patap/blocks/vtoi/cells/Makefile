# Build the V-to-I layout: one GDS per cell, then merge into $(OUT)/<cell>.gds.
#   make -f src/patap/blocks/vtoi/cells/Makefile OUT=build/vtoi/layout SIZING=build/vtoi/sizing.json PYTHON=.venv/bin/python
# patap.layout.build runs make -B: a cell depends on the generators' code as well as on $(SIZING), and is cheap
# to draw.
OUT ?= build/vtoi/layout
SIZING ?= build/vtoi/sizing.json
PYTHON ?= python3
PKG := patap.blocks.vtoi.cells
CELL := $(shell $(PYTHON) -c "import json,sys; print(json.load(open(sys.argv[1]))['cell'])" $(SIZING))
CELLS := $(OUT)/cells/pmos.gds $(OUT)/cells/nmos.gds $(OUT)/cells/rvi.gds $(OUT)/cells/top.gds

.PHONY: all cells clean
all: $(OUT)/$(CELL).gds
cells: $(CELLS)

$(OUT)/cells/%.gds: $(SIZING)
	$(PYTHON) -m $(PKG).$* --sizing $(SIZING) --out $@

$(OUT)/$(CELL).gds: $(CELLS)
	$(PYTHON) -m patap.layout.merge --top $(CELL) --out $@ $(CELLS)

clean:
	rm -rf $(OUT)/cells $(OUT)/$(CELL).gds
