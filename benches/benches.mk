KIT_STDCELL := $(KIT)/libs.ref/sg13g2_stdcell
KIT_TYP_LIB := $(KIT_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(KIT_STDCELL)/spice/sg13g2_stdcell.spice
KIT_LEF := $(KIT_STDCELL)/lef/sg13g2_stdcell.lef
# make adders runs the bench under signoff sim; make check reads the runs of its signoff run's spec
# check instead, so that the bench is simulated once
ADDERS_SIM_RUNS := build/signoff/crow8.sim.adders/spec/adders
ADDERS_SIGNOFF_RUNS := build/signoff/crow8/spec/adders
ADDERS_RUNS ?= $(ADDERS_SIM_RUNS)
ADDERS_COMMAND ?= signoff sim signoff/crow8.toml adders
ADDERS_CHECK_CORNER := typ_1p20V_25C
BENCH_CELLS := crow8_buf_1 crow8_inv_1 crow8_fa28_1 crow8_fatg_1 crow8_fa15_1

.PHONY: benches adders adders-report

benches: build/benches/adders.sp

# the kit ships no full adder, so its row is the adder that Yosys maps from the kit's typical cells
build/benches/kit_fa.json: benches/kit_fa.v $(KIT_TYP_LIB)
	@mkdir -p $(@D)
	yosys -q -p "read_verilog $<; synth -top kit_fa -flatten; abc -liberty $(KIT_TYP_LIB); opt_clean; write_json $@"

build/benches/adders.sp: benches/adders.tcl build/benches/kit_fa.json $(BENCH_CELLS:%=build/netlist/%.spice)
	$(TCLSH) benches/adders.tcl deck --mapped build/benches/kit_fa.json \
		$(foreach cell,$(BENCH_CELLS),--ports build/netlist/$(cell).spice) --ports $(KIT_SPICE) --out $@

# signoff runs the committed deck on its own extraction at both corners. It exits 1 when a row is
# missed, which signoff/pending lists and signoff run judges, so this rule goes on; the report then
# requires that each corner's run ended and wrote its waveforms
build/benches/adders.runs: benches/adders.sp benches/adders.tcl signoff/crow8.toml $(BENCH_CELLS:%=build/gds/%.gds) $(BENCH_CELLS:%=build/netlist/%.spice)
	@mkdir -p $(@D)
	rm -rf $(ADDERS_SIM_RUNS)
	signoff sim signoff/crow8.toml adders || echo "signoff sim: a row of the adder bench is missed"
	touch $@

adders: build/benches/adders.runs
	$(MAKE) --no-print-directory adders-report ADDERS_RUNS=$(ADDERS_SIM_RUNS) ADDERS_COMMAND="signoff sim signoff/crow8.toml adders"

# the checks and the report from runs that are already there, which it never simulates again
adders-report: build/lib/crow8_$(ADDERS_CHECK_CORNER).lib benches/adders_check.tcl benches/adders.tcl
	$(foreach corner,$(CORNERS),test -s $(ADDERS_RUNS)/$(corner)/adders.txt && grep -q '^adders done$$' $(ADDERS_RUNS)/$(corner)/run.log &&) true
	@mkdir -p build/benches
	$(TCLSH) benches/adders_check.tcl --corner $(ADDERS_CHECK_CORNER) --kit $(KIT) --runs $(ADDERS_RUNS)/$(ADDERS_CHECK_CORNER) \
		--liberty build/lib/crow8_$(ADDERS_CHECK_CORNER).lib --folder build/benches/check --out build/benches/check.dict
	$(TCLSH) benches/adders.tcl report --runs $(ADDERS_RUNS) --command "$(ADDERS_COMMAND)" \
		$(CORNERS:%=--corner %) \
		--check build/benches/check.dict --cells cells --kit_lef $(KIT_LEF) --kit_lib $(KIT_TYP_LIB) --out reports/adders.md --csv reports/adders.csv
