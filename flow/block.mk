BLOCK_PLATFORM := build/platform/crow8
BLOCK_WORK := build/block/flow
BLOCK_VARIANT := base
# must equal DESIGN_NAME in block/config.mk, which names the flow's result folders
BLOCK_DESIGN := adders4
BLOCK_RESULTS := $(BLOCK_WORK)/results/crow8/$(BLOCK_DESIGN)/$(BLOCK_VARIANT)
BLOCK_LOGS := $(BLOCK_WORK)/logs/crow8/$(BLOCK_DESIGN)/$(BLOCK_VARIANT)
NUM_CORES ?= $(shell nproc)

# the project's own scripts, the kit's technology and the ORFS platform's stream-out and RC files
PLATFORM_SCRIPTS := config.mk make_tracks.tcl tapcell.tcl pdn.tcl
PLATFORM_TEMPLATE := template.tcl crow8.template
PLATFORM_BORROWED := setRC.tcl sg13g2.lyt sg13g2.lyp sg13g2.map rcx_patterns.rules
PLATFORM_FILES := $(PLATFORM_SCRIPTS:%=$(BLOCK_PLATFORM)/%) \
	$(PLATFORM_TEMPLATE:%=$(BLOCK_PLATFORM)/%) \
	$(PLATFORM_BORROWED:%=$(BLOCK_PLATFORM)/%) \
	$(BLOCK_PLATFORM)/lef/sg13g2_tech.lef \
	$(BLOCK_PLATFORM)/lef/crow8_stdcell.lef \
	$(CORNERS:%=$(BLOCK_PLATFORM)/lib/crow8_%.lib) \
	$(CELLS:%=$(BLOCK_PLATFORM)/gds/%.gds)
CELL_LEFS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)

BLOCK_SOURCES := block/config.mk block/$(BLOCK_DESIGN).v block/$(BLOCK_DESIGN).sdc block/dont_touch.tcl flow/block.mk

# the flow's steps follow one another, so its make runs one job
ORFS := $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	WORK_HOME=$(CURDIR)/$(BLOCK_WORK) \
	FLOW_VARIANT=$(BLOCK_VARIANT) \
	NUM_CORES=$(NUM_CORES)

.PHONY: block-platform block block-report

block-platform: $(PLATFORM_FILES)

$(PLATFORM_SCRIPTS:%=$(BLOCK_PLATFORM)/%): $(BLOCK_PLATFORM)/%: flow/platform/%
	@mkdir -p $(@D)
	cp $< $@

$(PLATFORM_TEMPLATE:%=$(BLOCK_PLATFORM)/%): $(BLOCK_PLATFORM)/%: flow/%
	@mkdir -p $(@D)
	cp $< $@

ifdef FLOW_HOME
$(PLATFORM_BORROWED:%=$(BLOCK_PLATFORM)/%): $(BLOCK_PLATFORM)/%: $(FLOW_HOME)/platforms/ihp-sg13g2/%
	@mkdir -p $(@D)
	ln -sf $< $@
else
$(PLATFORM_BORROWED:%=$(BLOCK_PLATFORM)/%):
	@echo "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts" >&2
	@exit 1
endif

$(BLOCK_PLATFORM)/lef/sg13g2_tech.lef: $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
	@mkdir -p $(@D)
	ln -sf $< $@

# one library LEF: the site, then every cell's macro
$(BLOCK_PLATFORM)/lef/crow8_stdcell.lef: lef/crow8_site.lef $(CELL_LEFS)
	@mkdir -p $(@D)
	{ sed '/^#/d; /^END LIBRARY/d' lef/crow8_site.lef; \
	  for lef in $(CELL_LEFS); do sed -n '/^MACRO /,/^END LIBRARY/p' $$lef | sed '/^END LIBRARY/d'; done; \
	  echo 'END LIBRARY'; } > $@

$(BLOCK_PLATFORM)/lib/%.lib: lib/%.lib
	@mkdir -p $(@D)
	ln -sf $(CURDIR)/$< $@

$(BLOCK_PLATFORM)/gds/%.gds: build/gds/%.gds
	@mkdir -p $(@D)
	ln -sf $(CURDIR)/$< $@

# every change reruns the whole flow, about a minute
# a given netlist makes the flow's own targets redo synthesis and all after it, so the
# later stages run as do- steps, which check no dependency
build/block/6_final.odb build/block/6_final.gds &: $(PLATFORM_FILES) $(BLOCK_SOURCES)
	rm -rf $(BLOCK_WORK) build/block/6_final.odb build/block/6_final.gds
	mkdir -p $(BLOCK_WORK)
	{ $(ORFS) place && $(ORFS) do-cts && $(ORFS) do-route && $(ORFS) do-finish && $(ORFS) do-gds; } \
		> build/block/flow.log 2>&1 || { tail -n 40 build/block/flow.log; echo "the block's flow failed, see build/block/flow.log" >&2; exit 1; }
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/

block: build/block/6_final.odb build/block/6_final.gds

# one routed carry path of each adder in ngspice against OpenSTA, by adder and corner
CARRY_ADDERS := fa28 fatg fa15
CARRY_PORTS_fa28 := --bits fa28_bit_ --carry-in carry_in --a a --b b --carry-out carry_out
CARRY_PORTS_fatg := --bits fatg_bit_ --carry-in fatg_carry_in --a fatg_a --b fatg_b --carry-out fatg_carry_out
CARRY_PORTS_fa15 := --bits fa15_bit_ --carry-in fa15_carry_in --a fa15_a --b fa15_b --carry-out fa15_carry_out
CARRY_CORNERS_fa28 := slow_1p08V_125C
CARRY_CORNERS_fatg := slow_1p08V_125C typ_1p20V_25C
CARRY_CORNERS_fa15 := slow_1p08V_125C typ_1p20V_25C
CARRY_RESULTS := $(foreach adder,$(CARRY_ADDERS),$(foreach corner,$(CARRY_CORNERS_$(adder)),build/block/carry_path/$(adder)_$(corner).dict))

define carry_rule
build/block/carry_path/$(1)_$(2).dict: build/block/6_final.odb flow/carry_path.tcl $(CHAR_SOURCES) lib/crow8_$(2).lib \
		$(TIMED_CELLS:%=build/extracted/%.spice)
	$(TCLSH) flow/carry_path.tcl run --adder $(1) $(CARRY_PORTS_$(1)) --corner $(2) --kit $(KIT) \
		--cells build/extracted --results $(BLOCK_RESULTS) --liberty lib/crow8_$(2).lib \
		--folder build/block/carry_path/$(1)_$(2) --out $$@
endef
$(foreach adder,$(CARRY_ADDERS),$(foreach corner,$(CARRY_CORNERS_$(adder)),$(eval $(call carry_rule,$(adder),$(corner)))))

# where OpenSTA's delay of a carry path through transmission gates departs from ngspice: CI's
# capacitance in the path's state against the load on CO, and CO's slew from the CI arc alone
SHARE_ADDERS := fatg fa15
SHARE_CELL_fatg := crow8_fatg_1
SHARE_CELL_fa15 := crow8_fa15_1
CARRY_SHARES := $(foreach adder,$(SHARE_ADDERS),$(foreach corner,$(CARRY_CORNERS_$(adder)),build/block/carry_share/$(adder)_$(corner).dict))

define share_rule
build/block/carry_share/$(1)_$(2).dict: build/block/carry_path/$(1)_$(2).dict flow/carry_share.tcl flow/carry_path.tcl \
		build/char/$(2)/$(SHARE_CELL_$(1))/through_CO/result.dict lib/crow8_$(2).lib
	$(TCLSH) flow/carry_share.tcl --adder $(1) $(CARRY_PORTS_$(1)) --corner $(2) --results $(BLOCK_RESULTS) \
		--liberty lib/crow8_$(2).lib --through build/char/$(2)/$(SHARE_CELL_$(1))/through_CO/result.dict \
		--run build/block/carry_path/$(1)_$(2).dict --folder build/block/carry_share/$(1)_$(2) --out $$@
endef
$(foreach adder,$(SHARE_ADDERS),$(foreach corner,$(CARRY_CORNERS_$(adder)),$(eval $(call share_rule,$(adder),$(corner)))))

reports/block.md: build/block/6_final.odb flow/block_report.tcl flow/carry_path.tcl $(CARRY_RESULTS) $(CARRY_SHARES)
	ODB=build/block/6_final.odb FLOW_RESULTS=$(BLOCK_RESULTS) FLOW_LOGS=$(BLOCK_LOGS) \
	FLOW_VARIANT=$(BLOCK_VARIANT) LIBERTY=lib/crow8_slow_1p08V_125C.lib CARRY_PATHS="$(CARRY_RESULTS)" \
	CARRY_SHARES="$(CARRY_SHARES)" OUT=$@ \
	openroad -no_init -no_splash -exit flow/block_report.tcl > build/block/block_report.log 2>&1 \
	  || { cat build/block/block_report.log >&2; exit 1; }

# a carry path that differs from OpenSTA by more than the bar is listed, and does not stop the build
block-report: reports/block.md
	@$(TCLSH) flow/carry_path.tcl show $(CARRY_RESULTS)
