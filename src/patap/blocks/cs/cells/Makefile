# Build the cs DAC layout: one GDS per cell, then merge into $(OUT)/<cell>.gds.
#   make -f src/patap/blocks/cs/cells/Makefile OUT=build/cs/layout SIZING=build/cs/sizing.json PYTHON=.venv/bin/python
# patap.layout.build runs make -B: a cell depends on the generators' code as well as on $(SIZING), and is cheap
# to draw.
OUT ?= build/cs/layout
SIZING ?= build/cs/sizing.json
PYTHON ?= python3
PKG := patap.blocks.cs.cells
CELL := $(shell $(PYTHON) -c "import json,sys; print(json.load(open(sys.argv[1]))['cell'])" $(SIZING))
UNITS := active ref dummy
CELLS := $(foreach v,$(UNITS),$(OUT)/cells/unit_$(v).gds) $(OUT)/cells/array.gds $(OUT)/cells/top.gds

.PHONY: all cells clean
all: $(OUT)/$(CELL).gds
cells: $(CELLS)

$(OUT)/cells/unit_%.gds: $(SIZING)
	$(PYTHON) -m $(PKG).unit --sizing $(SIZING) --variant $* --out $@

$(OUT)/cells/array.gds: $(SIZING)
	$(PYTHON) -m $(PKG).array --sizing $(SIZING) --out $@

$(OUT)/cells/top.gds: $(SIZING)
	$(PYTHON) -m $(PKG).top --sizing $(SIZING) --out $@

$(OUT)/$(CELL).gds: $(CELLS)
	$(PYTHON) -m patap.layout.merge --top $(CELL) --out $@ $(CELLS)

clean:
	rm -rf $(OUT)/cells $(OUT)/$(CELL).gds
