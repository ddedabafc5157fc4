# Build the string DAC's layout: every cell one GDS file, then merged.
#   make -f src/patap/blocks/string/cells/Makefile OUT=build/string/layout SIZING=build/string/sizing.json PYTHON=.venv/bin/python
# Target all (the default, what patap.layout.build runs): the DAC's top (sizing "cell", string_dac_b<bits>) with
# the row and the tree drawn from $(SIZING), and the V-to-I's cells drawn without their own ring by the V-to-I's
# generators from $(OUT)/vtoi/sizing.json (dac.vtoi_sizing: the string sizing's "vtoi" part, own_ring false).
# patap.layout.build runs make -B: a cell depends on the generators' code as well as on $(SIZING).
OUT ?= build/string/layout
SIZING ?= build/string/sizing.json
PYTHON ?= python3
PKG := patap.blocks.string.cells
VPKG := patap.blocks.vtoi.cells
CELL := $(shell $(PYTHON) -c "import json,sys; print(json.load(open(sys.argv[1]))['cell'])" $(SIZING))
VSIZING := $(OUT)/vtoi/sizing.json
PARTS := row tree dac
VTOI_PARTS := pmos nmos rvi top
CELLS := $(PARTS:%=$(OUT)/cells/%.gds) $(VTOI_PARTS:%=$(OUT)/vtoi/cells/%.gds)

.PHONY: all clean
all: $(OUT)/$(CELL).gds

$(VSIZING): $(SIZING)
	@mkdir -p $(dir $@)
	$(PYTHON) -c "import json,sys; from patap.blocks.string.cells.dac import vtoi_sizing; json.dump(vtoi_sizing(json.load(open(sys.argv[1]))), open(sys.argv[2], 'w'), indent=1)" $(SIZING) $@

$(OUT)/cells/%.gds: $(SIZING)
	$(PYTHON) -m $(PKG).$* --sizing $(SIZING) --out $@

$(OUT)/vtoi/cells/%.gds: $(VSIZING)
	$(PYTHON) -m $(VPKG).$* --sizing $(VSIZING) --out $@

$(OUT)/$(CELL).gds: $(CELLS)
	$(PYTHON) -m patap.layout.merge --top $(CELL) --out $@ $^

clean:
	rm -rf $(OUT)/cells $(OUT)/vtoi $(OUT)/$(CELL).gds
