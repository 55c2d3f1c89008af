KLAYOUT ?= klayout
TCLSH ?= tclsh
BLOCK_GDS ?= build/block/6_final.gds
# empty lets the deck take the only top cell of the block
BLOCK_TOP ?=

.PHONY: template-deck template-deck-block levels bodytie qa agreement qa-cell

# node levels under the test current of DR3, for the cells whose pass devices could leave a node weak
LEVEL_CELLS := crow8_fatg_1 crow8_fa15_1
LEVEL_SOURCES := qa/levels.tcl $(CHAR_SOURCES)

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
# routed before: the block is read as it is and never routed again here. Each cell and the array
# are targets of their own, so that make -j runs them beside each other and beside the block's flow.
TEMPLATE_CELL_DECKS := $(CELLS:%=template-deck-cell-%)
.PHONY: $(TEMPLATE_CELL_DECKS) template-deck-array

$(TEMPLATE_CELL_DECKS): template-deck-cell-%: build/gds/%.gds build/netlist/%.spice cells/$$*/$$*.lef $(TEMPLATE_DECK)
	@mkdir -p build/qa/template
	@KLAYOUT=$(KLAYOUT) $(TCLSH) qa/rules/template_deck.tcl --mode cell --lef cells/$*/$*.lef \
		--schematic build/netlist/$*.spice --tap $(TAP_CELL) --report build/qa/template/$*.lyrdb \
		build/gds/$*.gds > build/qa/template/$*.log 2>&1; \
	status=$$?; tail -n 1 build/qa/template/$*.log; exit $$status

template-deck-array: $(GDS) qa/rules/abut.py $(TEMPLATE_DECK)
	@mkdir -p build/qa/template
	@$(PYTHON) qa/rules/abut.py --gds build/gds --site $(TEMPLATE_SITE) --row $(TEMPLATE_ROW) \
		--out build/qa/template/abutment.gds $(CELLS) > build/qa/template/abut.log 2>&1; \
	status=$$?; tail -n 1 build/qa/template/abut.log; [ $$status -eq 0 ] || exit $$status; \
	start=$$(date +%s); \
	KLAYOUT=$(KLAYOUT) $(TCLSH) qa/rules/template_deck.tcl --mode array --cells "$(CELLS)" --tap $(TAP_CELL) \
		--report build/qa/template/abutment.lyrdb build/qa/template/abutment.gds > build/qa/template/abutment.log 2>&1; \
	status=$$?; tail -n 1 build/qa/template/abutment.log; \
	echo "time template deck on the abutment array: $$(( $$(date +%s) - start )) s"; \
	exit $$status

# make check routes the block in the same make as the deck, where the block's run must wait for the
# route: ROUTE_FIRST=1 makes the routed block a prerequisite, which it is not otherwise, so that a
# layout change alone never routes the block again here
template-deck: $(TEMPLATE_CELL_DECKS) template-deck-array $(if $(ROUTE_FIRST),$(BLOCK_GDS)) $(TEMPLATE_DECK)
	@KLAYOUT=$(KLAYOUT) $(TCLSH) qa/rules/template_deck.tcl --mode block --cells "$(CELLS)" --tap $(TAP_CELL) $(if $(BLOCK_TOP),--top $(BLOCK_TOP)) \
		--report build/qa/template/block.lyrdb $(BLOCK_GDS) > build/qa/template/block.log 2>&1; \
	status=$$?; tail -n 1 build/qa/template/block.log; exit $$status

# every library cell's MOS bulks against their rails; the tapless cells reach them through the tap's ties
bodytie: $(NETLISTS) qa/bodytie.tcl
	@mkdir -p build/qa
	@status=0; \
	for cell in $(CELLS); do \
		$(TCLSH) qa/bodytie.tcl --tap build/netlist/$(TAP_CELL).spice build/netlist/$$cell.spice \
			> build/qa/bodytie_$$cell.log 2>&1 || status=1; \
		tail -n 1 build/qa/bodytie_$$cell.log; \
	done; \
	exit $$status

# the threshold-drop and body-tie verdicts of every library cell in one CSV, which [[rebuilt]] holds
# equal to reports/qa_verdicts.csv: a cell with weak nodes by design is flagged there and does not
# stop the build, while any change in its verdicts fails the sign-off; a netlist that cannot be
# read stops it. crow8_tie holds state and is judged from the power-up state that the
# tie_powerup bench holds to its specification rows, HI high and LO low.
QA_STATE_crow8_tie := HI=1 LO=0
QA_SOURCES := qa/qa.tcl qa/tdrop.tcl qa/bodytie.tcl qa/netlist.tcl

build/qa/verdicts/%.csv: build/netlist/%.spice build/netlist/$(TAP_CELL).spice $(QA_SOURCES)
	@mkdir -p $(@D)
	@$(TCLSH) qa/qa.tcl --tap build/netlist/$(TAP_CELL).spice $(QA_STATE_$*:%=--start %) --csv $@ build/netlist/$*.spice \
		> build/qa/verdicts/$*.log 2>&1; \
	status=$$?; tail -n 1 build/qa/verdicts/$*.log; \
	if [ $$status -gt 1 ]; then cat build/qa/verdicts/$*.log >&2; rm -f $@; exit 1; fi

build/qa/qa_verdicts.csv: $(CELLS:%=build/qa/verdicts/%.csv)
	@{ echo "# generated by qa/qa.tcl through make qa: cell, kind, name, verdict, levels or reason, output, gates driven"; \
		cat $^; } > $@.part
	@mv $@.part $@

qa: build/qa/qa_verdicts.csv

# a handed cell through the netlist checks and the template deck:
# make qa-cell NETLIST=FILE GDS=FILE LEF=FILE [CELL=NAME] [LIBERTY=FILE]
# GDS already names every library layout, so only a GDS from the command line counts as handed
HANDED_GDS = $(if $(filter command line,$(origin GDS)),$(GDS))
HANDED_CELL = $(if $(CELL),$(CELL),$(basename $(notdir $(HANDED_GDS))))

qa-cell: build/netlist/$(TAP_CELL).spice
	@missing="$(strip $(if $(NETLIST),,NETLIST) $(if $(HANDED_GDS),,GDS) $(if $(LEF),,LEF))"; \
	if [ -n "$$missing" ]; then \
		echo "qa-cell needs NETLIST, GDS and LEF (missing: $$missing), as in make qa-cell NETLIST=FILE GDS=FILE LEF=FILE [CELL=NAME] [LIBERTY=FILE]" >&2; \
		exit 1; \
	fi
	@KLAYOUT=$(KLAYOUT) $(TCLSH) qa/cell.tcl --netlist "$(NETLIST)" --gds "$(HANDED_GDS)" --lef "$(LEF)" --cell "$(HANDED_CELL)" \
		$(if $(LIBERTY),--liberty "$(LIBERTY)") --tap build/netlist/$(TAP_CELL).spice --report "build/qa/cell/$(HANDED_CELL).lyrdb"

# tdrop's verdict of every node in every vector against ngspice under the test current, at both
# corners, on the netlist that signoff extracted; reports/qa.md is written from the results
define agreement_rule
build/qa/agreement/$(1)_$(2).txt: build/netlist/$(1).spice build/extracted/$(1).spice qa/agreement.tcl qa/levels.tcl $(QA_SOURCES)
	$(TCLSH) qa/agreement.tcl --cell $(1) --corner $(2) --kit $(KIT) --schematic build/netlist/$(1).spice \
		--extracted build/extracted/$(1).spice --folder build/qa/agreement/$(1)_$(2) --out $$@ --start "$(QA_STATE_$(1))"
endef
$(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),$(eval $(call agreement_rule,$(cell),$(corner)))))

agreement: $(foreach cell,$(CELLS),$(CORNERS:%=build/qa/agreement/$(cell)_%.txt))
	$(TCLSH) qa/agreement.tcl report --cells "$(CELLS)" --corners "$(CORNERS)" --folder build/qa/agreement --out reports/qa.md

# tests/template_deck.test places the built cells in rows, tests/qa.test runs the agreement of
# crow8_buf_1 on its extracted netlist, and tests/held.test and tests/levels.test run crow8_fa15_1's
test: gds build/netlist/crow8_buf_1.spice build/extracted/crow8_buf_1.spice build/extracted/crow8_fa15_1.spice

# every combinational cell of the IHP library from its CDL and from its plain SPICE; a flagged PDK
# cell is a finding of the report, and only a run that cannot finish stops make
.PHONY: qa-kit
qa-kit:
	@mkdir -p build/qa
	@$(TCLSH) qa/kit.tcl --kit $(KIT)/libs.ref/sg13g2_stdcell --liberty $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
		--out build/qa/qa_kit.md > build/qa/qa_kit.log 2>&1; \
	status=$$?; \
	if [ $$status -ne 0 ]; then cat build/qa/qa_kit.log >&2; exit 1; fi; \
	tail -n 1 build/qa/qa_kit.log
