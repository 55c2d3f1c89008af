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

reports/block.md: build/block/6_final.odb flow/block_report.tcl
	ODB=build/block/6_final.odb FLOW_RESULTS=$(BLOCK_RESULTS) FLOW_LOGS=$(BLOCK_LOGS) \
	FLOW_VARIANT=$(BLOCK_VARIANT) LIBERTY=lib/crow8_slow_1p08V_125C.lib OUT=$@ \
	openroad -no_init -no_splash -exit flow/block_report.tcl > build/block/block_report.log 2>&1 \
	  || { cat build/block/block_report.log >&2; exit 1; }

block-report: reports/block.md
