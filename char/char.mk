CHAR_CORNERS := $(CORNERS)
CHAR_CELLS := $(TIMED_CELLS)
CHAR := $(TCLSH) char/char.tcl
CHAR_SOURCES := $(wildcard char/*.tcl)
CHAR_CHECK_CORNER := typ_1p20V_25C
CHAR_CHECK_PIN := crow8_inv_1 A

.PHONY: char char-check $(CHAR_CORNERS:%=char-%) $(CHAR_CORNERS:%=char-start-%)

char: $(CHAR_CORNERS:%=char-%)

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

# every run waits for its corner's start time, so the corner's wall time can be printed at its end
define char_run_rule
build/char/$(1)/$(2)/$(3)/result.dict: build/extracted/$(2).spice $(CHAR_SOURCES) | char-start-$(1)
	$(CHAR) run --corner $(1) --cell $(2) --run $(3) --kit $(KIT) --netlist build/extracted/$(2).spice --folder build/char/$(1)/$(2)/$(3)
endef

define char_cell_rule
build/char/$(1)/$(2).dict: $(foreach run,$(CHAR_RUNS_$(2)),build/char/$(1)/$(2)/$(run)/result.dict)
	$(CHAR) collect --corner $(1) --cell $(2) --folder build/char/$(1) --out $$@
endef

$(foreach corner,$(CHAR_CORNERS),$(foreach cell,$(CHAR_CELLS),$(foreach run,$(CHAR_RUNS_$(cell)),$(eval $(call char_run_rule,$(corner),$(cell),$(run))))))
$(foreach corner,$(CHAR_CORNERS),$(foreach cell,$(CHAR_CELLS),$(eval $(call char_cell_rule,$(corner),$(cell)))))

$(CHAR_CORNERS:%=char-start-%): char-start-%:
	@mkdir -p build/char
	@date +%s.%N > build/char/$*.start

$(foreach corner,$(CHAR_CORNERS),$(eval char-$(corner): $(CHAR_CELLS:%=build/char/$(corner)/%.dict) | char-start-$(corner)))
$(CHAR_CORNERS:%=char-%): char-%:
	@awk -v end=$$(date +%s.%N) '{ printf "time char $*: %.1f s\n", end - $$1 }' build/char/$*.start
	@$(CHAR) summary --corner $* --cells "$(CHAR_CELLS)" --folder build/char/$*

build/char/check/%.step: build/char/$(CHAR_CHECK_CORNER)/%.dict build/extracted/%.spice
	@mkdir -p $(@D)
	$(CHAR) check-step --corner $(CHAR_CHECK_CORNER) --cell $* --kit $(KIT) --netlist build/extracted/$*.spice \
		--results build/char/$(CHAR_CHECK_CORNER) --dict $< --folder build/char/check/$* > $@.part; \
	status=$$?; cat $@.part; [ $$status -eq 0 ] && mv $@.part $@

build/char/check/capacitance.txt: build/char/$(CHAR_CHECK_CORNER)/$(word 1,$(CHAR_CHECK_PIN)).dict build/extracted/$(word 1,$(CHAR_CHECK_PIN)).spice
	@mkdir -p $(@D)
	$(CHAR) check-capacitance --corner $(CHAR_CHECK_CORNER) --cell $(word 1,$(CHAR_CHECK_PIN)) --pin $(word 2,$(CHAR_CHECK_PIN)) \
		--kit $(KIT) --netlist build/extracted/$(word 1,$(CHAR_CHECK_PIN)).spice --dict $< --folder build/char/check/capacitance > $@.part; \
	status=$$?; cat $@.part; [ $$status -eq 0 ] && mv $@.part $@

char-check: $(CHAR_CELLS:%=build/char/check/%.step) build/char/check/capacitance.txt
