CHAR_CORNERS := $(CORNERS)
CHAR_CELLS := $(TIMED_CELLS)
CHAR := $(TCLSH) char/char.tcl
# the sizing run and its shoulder reader are not part of the characteriser
CHAR_SOURCES := $(filter-out char/sizing.tcl char/shoulder.tcl,$(wildcard char/*.tcl))
CHAR_CHECK_CORNER := typ_1p20V_25C

.PHONY: char char-holds char-runs char-check $(CHAR_CORNERS:%=char-%)

# the holds of the cells with history first, then every run with the dearest cells first and both
# corners together, so that the runs that end the step are short ones. A run that waits for a hold
# would let make start later runs ahead of it, so the holds have a make of their own.
CHAR_ORDER := crow8_fa15_1 crow8_fa28_1 crow8_fatg_1 crow8_buf_1 crow8_inv_1 crow8_tie
ifneq ($(sort $(CHAR_ORDER)),$(sort $(CHAR_CELLS)))
$(error CHAR_ORDER must name exactly the cells of CHAR_CELLS)
endif

char:
	@$(MAKE) --no-print-directory char-holds
	@$(MAKE) --no-print-directory char-runs
	@$(foreach corner,$(CHAR_CORNERS),$(CHAR) summary --corner $(corner) --cells "$(CHAR_CELLS)" --folder build/char/$(corner) &&) true


build/extracted/%.spice: build/gds/%.gds build/netlist/%.spice
	rm -f $@
	signoff extract signoff/crow8.toml $*
	test -s $@

# the runs of each cell follow from its functions in char/cells.tcl
build/char/plan/%.mk: $(CHAR_SOURCES)
	@mkdir -p $(@D)
	$(CHAR) plan --cell $* --out $@

ifeq ($(filter clean,$(MAKECMDGOALS)),)
-include $(CHAR_CELLS:%=build/char/plan/%.mk)
endif

# after the plans, which say which cells have holds
char-holds: $(foreach cell,$(CHAR_ORDER),$(if $(CHAR_HOLDS_$(cell)),$(CHAR_CORNERS:%=build/char/%/$(cell)/holds/result.dict)))
char-runs: $(foreach cell,$(CHAR_ORDER),$(CHAR_CORNERS:%=build/char/%/$(cell).dict))

# the runs of a cell with history start from the cell's holds
define char_run_rule
build/char/$(1)/$(2)/$(3)/result.dict: build/extracted/$(2).spice $(CHAR_SOURCES) $(if $(CHAR_HOLDS_$(2)),build/char/$(1)/$(2)/holds/result.dict)
	$(CHAR) run --corner $(1) --cell $(2) --run $(3) --kit $(KIT) --netlist build/extracted/$(2).spice --folder build/char/$(1)/$(2)/$(3)
endef

define char_holds_rule
build/char/$(1)/$(2)/holds/result.dict: build/extracted/$(2).spice $(CHAR_SOURCES)
	$(CHAR) holds --corner $(1) --cell $(2) --kit $(KIT) --netlist build/extracted/$(2).spice --folder build/char/$(1)/$(2)/holds
endef

define char_cell_rule
build/char/$(1)/$(2).dict: $(foreach run,$(CHAR_RUNS_$(2)),build/char/$(1)/$(2)/$(run)/result.dict)
	$(CHAR) collect --corner $(1) --cell $(2) --folder build/char/$(1) --out $$@
endef

$(foreach corner,$(CHAR_CORNERS),$(foreach cell,$(CHAR_CELLS),$(foreach run,$(CHAR_RUNS_$(cell)),$(eval $(call char_run_rule,$(corner),$(cell),$(run))))))
$(foreach corner,$(CHAR_CORNERS),$(foreach cell,$(CHAR_CELLS),$(if $(CHAR_HOLDS_$(cell)),$(eval $(call char_holds_rule,$(corner),$(cell))))))
$(foreach corner,$(CHAR_CORNERS),$(foreach cell,$(CHAR_CELLS),$(eval $(call char_cell_rule,$(corner),$(cell)))))

# one corner alone, closing with its ngspice time by cell and kind of run
$(foreach corner,$(CHAR_CORNERS),$(eval char-$(corner): $(CHAR_CELLS:%=build/char/$(corner)/%.dict)))
$(CHAR_CORNERS:%=char-%): char-%:
	@$(CHAR) summary --corner $* --cells "$(CHAR_CELLS)" --folder build/char/$*

build/char/check/%.step: build/char/$(CHAR_CHECK_CORNER)/%.dict build/extracted/%.spice
	@mkdir -p $(@D)
	$(CHAR) check-step --corner $(CHAR_CHECK_CORNER) --cell $* --kit $(KIT) --netlist build/extracted/$*.spice \
		--results build/char/$(CHAR_CHECK_CORNER) --dict $< --folder build/char/check/$* > $@.part; \
	status=$$?; cat $@.part; [ $$status -eq 0 ] && mv $@.part $@

# a pin with a hand sum: cell, pin and the state of the other inputs as a Tcl dict
define char_hand_sum_rule
build/char/check/capacitance_$(1)_$(2).txt: build/char/$(CHAR_CHECK_CORNER)/$(1).dict build/extracted/$(1).spice
	@mkdir -p $$(@D)
	$(CHAR) check-capacitance --corner $(CHAR_CHECK_CORNER) --cell $(1) --pin $(2) --state '$(3)' \
		--kit $(KIT) --netlist build/extracted/$(1).spice --results build/char/$(CHAR_CHECK_CORNER) \
		--folder build/char/check/capacitance_$(1)_$(2) > $$@.part; \
	status=$$$$?; cat $$@.part; [ $$$$status -eq 0 ] && mv $$@.part $$@
endef
$(eval $(call char_hand_sum_rule,crow8_inv_1,A,))
$(eval $(call char_hand_sum_rule,crow8_fatg_1,CI,A 0 B 1))
$(eval $(call char_hand_sum_rule,crow8_fa15_1,CI,A 0 B 1))

char-check: $(CHAR_CELLS:%=build/char/check/%.step) build/char/check/capacitance_crow8_inv_1_A.txt build/char/check/capacitance_crow8_fatg_1_CI.txt build/char/check/capacitance_crow8_fa15_1_CI.txt

# sizing and topology variants of crow8_fa15_1, each trial judged for a shoulder at the delay
# threshold; not part of make check. The second hold of each corner is signoff's step at 0.5 fF,
# from the Liberty tables of the drawn cell
FA15_SIZING_POINTS := {0.01 0.0005} {0.5 0.0005}
FA15_SIZING_HOLDS_typ_1p20V_25C := 2e-9 5.27e-9
FA15_SIZING_HOLDS_slow_1p08V_125C := 2e-9 11.1e-9
FA15_SIZING_JOBS ?= 2

.PHONY: fa15-sizing
fa15-sizing: reports/fa15_sizing.md

FA15_SIZING_INPUTS := build/extracted/crow8_fa15_1.spice build/netlist/crow8_fa15_1.spice cells/crow8_fa15_1/variants.tcl \
	char/sizing.tcl char/shoulder.tcl

define sizing_rule
build/sizing/$(1).md: $(FA15_SIZING_INPUTS)
	@mkdir -p build/sizing
	$(TCLSH) char/sizing.tcl --cell crow8_fa15_1 --corner $(1) --kit $(KIT) \
		--netlist build/extracted/crow8_fa15_1.spice --schematic build/netlist/crow8_fa15_1.spice \
		--variants cells/crow8_fa15_1/variants.tcl --holds "$(FA15_SIZING_HOLDS_$(1))" \
		--points "$(FA15_SIZING_POINTS)" --jobs $(FA15_SIZING_JOBS) --folder build/sizing/$(1) --out $$@
endef
$(foreach corner,$(CHAR_CORNERS),$(eval $(call sizing_rule,$(corner))))

reports/fa15_sizing.md: $(CHAR_CORNERS:%=build/sizing/%.md)
	{ echo "# crow8_fa15_1 sizing variants"; echo; \
	  echo "Generated by make fa15-sizing (char/sizing.tcl with cells/crow8_fa15_1/variants.tcl) from the extracted cell."; \
	  echo "Each arc's edge at slew and load $(FA15_SIZING_POINTS) (ns, pF), from its operating point and after every other"; \
	  echo "vector held each hold of the corner; a shoulder is a 1% step of VDD inside 40% to 60% that takes over 10 times the"; \
	  echo "fastest step of the edge, and the end share is the output's level 2 ns after the input's 50% point."; echo; \
	  $(foreach corner,$(CHAR_CORNERS),cat build/sizing/$(corner).md; echo;) } > $@.part
	mv $@.part $@
