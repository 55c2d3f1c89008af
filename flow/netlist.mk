XSCHEM ?= xschem

# undo files on disk collide when many runs start in the same second, so keep undo in memory
XSCHEM_BATCH := $(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

# xschemrc sources files under $PDK_ROOT/$PDK, so PDK follows KIT rather than the caller's environment
.SECONDEXPANSION:
build/netlist/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym | $(TOOLHOME)
	@mkdir -p $(@D)
	rm -f $@
	HOME=$(TOOLHOME) PDK_ROOT=$(PDK_ROOT) PDK=$(notdir $(KIT)) $(XSCHEM_BATCH) -o $(CURDIR)/$(@D) -N $(@F) $< > build/netlist/$*.xschem.log 2>&1
	grep -qs '^\.subckt $* ' $@ && ! grep -q 'IS MISSING' $@ || { rm -f $@; echo "no subcircuit netlist for $*, see build/netlist/$*.xschem.log" >&2; exit 1; }
