KLAYOUT ?= klayout
TCLSH ?= tclsh
BLOCK_GDS ?= build/block/6_final.gds
# empty lets the deck take the only top cell of the block
BLOCK_TOP ?=

.PHONY: template-deck-block

# tests/template_deck.test places the built cells in rows
test: gds

# the listing goes to a log and only its summary line is printed; the target fails
# with the runner, so a block that was not checked never passes
template-deck-block: $(BLOCK_GDS) qa/rules/template.drc qa/rules/template_deck.tcl flow/template.tcl flow/crow8.template
	@mkdir -p build/qa
	@KLAYOUT=$(KLAYOUT) $(TCLSH) qa/rules/template_deck.tcl $(if $(BLOCK_TOP),--top $(BLOCK_TOP)) \
		--report build/qa/template_block.lyrdb $(BLOCK_GDS) > build/qa/template_block.log 2>&1; \
	status=$$?; tail -n 1 build/qa/template_block.log; exit $$status
