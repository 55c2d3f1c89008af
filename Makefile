CELLS := crow8_inv_1 crow8_buf_1 crow8_tie crow8_tap crow8_fill_1 crow8_fill_2 crow8_fa28_1 crow8_fatg_1 crow8_fa15_1
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
# the machine may set PDK for another kit; every tool here reads the IHP kit
PDK := ihp-sg13g2
export PDK_ROOT PDK

KIT := $(PDK_ROOT)/ihp-sg13g2
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
TCLSH ?= tclsh

# tools see a home of their own, so an empty HOME is enough
TOOLHOME := $(CURDIR)/build/home

CORNERS := typ_1p20V_25C slow_1p08V_125C
# cells with no logic keep their drawn models, and signoff judges them by the rails bench
NO_LOGIC_CELLS := crow8_tap crow8_fill_1 crow8_fill_2
TIMED_CELLS := $(filter-out $(NO_LOGIC_CELLS),$(CELLS))

NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef) build/site/crow8_site.lef
LIBS := $(CORNERS:%=build/lib/crow8_%.lib)
MODELS := $(TIMED_CELLS:%=build/verilog/%.v)

.PHONY: all views netlists gds lef lib verilog generated update-views test check step-table clean

all: views

# layouts and schematics written by a generator, which [[rebuilt]] holds equal to the committed ones
GENERATED_CELLS := crow8_fatg_1 crow8_fa15_1
GENERATED := $(foreach cell,$(GENERATED_CELLS),build/generated/$(cell).mag build/generated/$(cell).sch)

views: netlists gds lef lib verilog generated

netlists: $(NETLISTS)
gds: $(GDS)
lef: $(LEFS)
lib: $(LIBS)
verilog: $(MODELS)

generated: $(GENERATED)

.SECONDEXPANSION:
build/generated/%.mag build/generated/%.sch &: cells/$$*/$$*.py flow/cellgen.py flow/crow8.template
	python3 $< build/generated

$(TOOLHOME):
	mkdir -p $@/.xschem

include flow/netlist.mk
include flow/layout.mk
include char/char.mk
include qa/qa.mk
include flow/block.mk
include benches/benches.mk

# area comes from the committed LEF, which [[rebuilt]] holds equal to the built one
define lib_rule
build/lib/crow8_$(1).lib: $(TIMED_CELLS:%=build/char/$(1)/%.dict) char/liberty.tcl $(foreach cell,$(TIMED_CELLS),cells/$(cell)/$(cell).lef)
	@mkdir -p $$(@D)
	$(TCLSH) char/liberty.tcl --corner $(1) --lef-dir cells --out $$@ $$(filter %.dict,$$^)
endef
$(foreach corner,$(CORNERS),$(eval $(call lib_rule,$(corner))))

build/verilog/%.v: build/lib/crow8_typ_1p20V_25C.lib flow/verilog.tcl char/liberty.tcl
	@mkdir -p $(@D)
	$(TCLSH) flow/verilog.tcl --liberty $< --cell $* --out $@

test:
	$(TCLSH) tests/all.tcl

# each step once, in this order, with its time on a line of its own; the template deck reads the
# routed block as it is, and the adder report reads the bench runs of signoff's spec check, so the
# bench is simulated once
STEP = @$(TCLSH) flow/steps.tcl run
check:
	$(STEP) layout $(MAKE) --no-print-directory netlists gds lef
	$(STEP) char $(MAKE) --no-print-directory char
	$(STEP) views $(MAKE) --no-print-directory views benches
	$(STEP) char-check $(MAKE) --no-print-directory char-check levels
	$(STEP) tests $(MAKE) --no-print-directory test
	$(STEP) block $(MAKE) --no-print-directory block block-report template-deck ROUTE_FIRST=1
	$(STEP) qa $(MAKE) --no-print-directory bodytie qa qa-kit agreement
	$(STEP) signoff signoff run signoff/crow8.toml
	$(STEP) adders $(MAKE) --no-print-directory adders-report ADDERS_RUNS=$(ADDERS_SIGNOFF_RUNS) \
		ADDERS_COMMAND="signoff run signoff/crow8.toml"

# the step table of README's CI section from logs of make check: make step-table LOGS="LABEL=FILE ..."
step-table:
	@$(TCLSH) flow/steps.tcl table $(foreach log,$(LOGS),$(subst =, ,$(log)))

# committed copies of the small generated views, held equal to a rebuild by signoff's [[rebuilt]]
update-views: $(LEFS) $(LIBS) $(MODELS) build/benches/adders.sp build/qa/qa_verdicts.csv qa-kit
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	cp build/site/crow8_site.lef lef/crow8_site.lef
	for corner in $(CORNERS); do cp build/lib/crow8_$$corner.lib lib/; done
	for cell in $(TIMED_CELLS); do cp build/verilog/$$cell.v cells/$$cell/$$cell.v; done
	cp build/benches/adders.sp benches/adders.sp
	cp build/qa/qa_verdicts.csv reports/qa_verdicts.csv
	cp build/qa/qa_kit.md reports/qa_kit.md

clean:
	rm -rf build
