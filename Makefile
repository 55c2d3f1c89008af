CELLS := crow8_inv_1 crow8_buf_1 crow8_tie crow8_tap crow8_fill_1 crow8_fill_2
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

NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef) build/site/crow8_site.lef

.PHONY: all views netlists gds lef update-views test check clean

all: views

views: netlists gds lef

netlists: $(NETLISTS)
gds: $(GDS)
lef: $(LEFS)

$(TOOLHOME):
	mkdir -p $@/.xschem

include flow/netlist.mk
include flow/layout.mk

test:
	$(TCLSH) tests/all.tcl

check: views test
	signoff run signoff/crow8.toml

# committed copies of the small generated views, held equal to a rebuild by signoff's [[rebuilt]]
update-views: $(LEFS)
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	cp build/site/crow8_site.lef lef/crow8_site.lef

clean:
	rm -rf build
