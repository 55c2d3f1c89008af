MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LEF_CLASS_crow8_tap := welltap
LEF_CLASS_crow8_fill_1 := spacer
LEF_CLASS_crow8_fill_2 := spacer

.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.mag flow/gds.tcl | $(TOOLHOME)
	@mkdir -p $(@D)
	rm -f $@
	HOME=$(TOOLHOME) CELL=$* MAG=$(CURDIR)/$< OUT=$(CURDIR)/$@ $(MAGIC) flow/gds.tcl > build/gds/$*.magic.log 2>&1
	test -s $@

build/lef/raw/%.lef: cells/$$*/$$*.mag flow/lef_write.tcl | $(TOOLHOME)
	@mkdir -p $(@D)
	rm -f $@
	HOME=$(TOOLHOME) CELL=$* MAG=$(CURDIR)/$< OUT=$(CURDIR)/$@ $(MAGIC) flow/lef_write.tcl > build/lef/raw/$*.magic.log 2>&1
	test -s $@

build/lef/%.lef: build/lef/raw/%.lef flow/lef.tcl flow/template.tcl flow/crow8.template
	$(TCLSH) flow/lef.tcl --template flow/crow8.template --class $(or $(LEF_CLASS_$*),core) --in $< --out $@

build/site/crow8_site.lef: flow/lef.tcl flow/template.tcl flow/crow8.template
	@mkdir -p $(@D)
	$(TCLSH) flow/lef.tcl --template flow/crow8.template --site --out $@
