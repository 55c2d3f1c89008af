KLAYOUT ?= klayout
TCLSH ?= tclsh
BLOCK_GDS ?= build/block/6_final.gds
# empty lets the deck take the only top cell of the block
BLOCK_TOP ?=

.PHONY: template-deck template-deck-block levels

# node levels under the test current of DR3, for the cells whose pass devices could leave a node weak
LEVEL_CELLS := crow8_fatg_1 crow8_fa15_1
LEVEL_SOURCES := qa/levels.tcl $(wildcard char/*.tcl)

define levels_rule
build/qa/levels/$(1)_$(2).txt: build/extracted/$(1).spice $(LEVEL_SOURCES)
	$(TCLSH) qa/levels.tcl --corner $(2) --cell $(1) --kit $(KIT) --netlist build/extracted/$(1).spice \
		--folder build/qa/levels/$(1)_$(2) --out $$@
endef
$(foreach cell,$(LEVEL_CELLS),$(foreach corner,$(CORNERS),$(eval $(call levels_rule,$(cell),$(corner)))))

# prints every weak node, or that none is
levels: $(foreach cell,$(LEVEL_CELLS),$(CORNERS:%=build/qa/levels/$(cell)_%.txt))
	@for file in $^; do \
		weak=$$(awk '$$7 == "weak"' $$file | wc -l); \
		worst=$$(grep -v '^#' $$file | sort -k6 -g -r | head -n 1); \
		echo "levels $$(basename $$file .txt): $$weak weak nodes, farthest from its rail: $$worst"; \
	done

# tests/template_deck.test places the built cells in rows
test: gds

PYTHON := $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
TEMPLATE_DECK := qa/rules/template.drc qa/rules/template_deck.tcl flow/template.tcl flow/crow8.template
TEMPLATE_SITE := $(shell awk '$$1 == "site_width" { print $$2 }' flow/crow8.template)
TEMPLATE_ROW := $(shell awk '$$1 == "row_height" { print $$2 }' flow/crow8.template)
TAP_CELL := crow8_tap

# each run's listing goes to a log and only its summary line is printed; the target fails with
# any run, so a cell, array or block that was not checked never passes
template-deck-block: $(BLOCK_GDS) $(TEMPLATE_DECK)
	@mkdir -p build/qa
	@KLAYOUT=$(KLAYOUT) $(TCLSH) qa/rules/template_deck.tcl --mode block --cells "$(CELLS)" --tap $(TAP_CELL) $(if $(BLOCK_TOP),--top $(BLOCK_TOP)) \
		--report build/qa/template_block.lyrdb $(BLOCK_GDS) > build/qa/template_block.log 2>&1; \
	status=$$?; tail -n 1 build/qa/template_block.log; exit $$status

# every library cell alone, the abutment array and the routed block, which make block must have
# routed before: the block is read as it is and never routed again here
template-deck: $(GDS) $(NETLISTS) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef) qa/rules/abut.py $(TEMPLATE_DECK)
	@mkdir -p build/qa/template
	@status=0; \
	for cell in $(CELLS); do \
		KLAYOUT=$(KLAYOUT) $(TCLSH) qa/rules/template_deck.tcl --mode cell --lef cells/$$cell/$$cell.lef \
			--schematic build/netlist/$$cell.spice --tap $(TAP_CELL) --report build/qa/template/$$cell.lyrdb \
			build/gds/$$cell.gds > build/qa/template/$$cell.log 2>&1 || status=1; \
		tail -n 1 build/qa/template/$$cell.log; \
	done; \
	$(PYTHON) qa/rules/abut.py --gds build/gds --site $(TEMPLATE_SITE) --row $(TEMPLATE_ROW) \
		--out build/qa/template/abutment.gds $(CELLS) > build/qa/template/abut.log 2>&1 || status=1; \
	tail -n 1 build/qa/template/abut.log; \
	start=$$(date +%s); \
	KLAYOUT=$(KLAYOUT) $(TCLSH) qa/rules/template_deck.tcl --mode array --cells "$(CELLS)" --tap $(TAP_CELL) \
		--report build/qa/template/abutment.lyrdb build/qa/template/abutment.gds > build/qa/template/abutment.log 2>&1 || status=1; \
	tail -n 1 build/qa/template/abutment.log; \
	echo "time template deck on the abutment array: $$(( $$(date +%s) - start )) s"; \
	KLAYOUT=$(KLAYOUT) $(TCLSH) qa/rules/template_deck.tcl --mode block --cells "$(CELLS)" --tap $(TAP_CELL) $(if $(BLOCK_TOP),--top $(BLOCK_TOP)) \
		--report build/qa/template/block.lyrdb $(BLOCK_GDS) > build/qa/template/block.log 2>&1 || status=1; \
	tail -n 1 build/qa/template/block.log; \
	exit $$status

# tests/template_deck.test places the built cells in rows
test: gds

