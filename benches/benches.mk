KIT_STDCELL := $(KIT)/libs.ref/sg13g2_stdcell
KIT_TYP_LIB := $(KIT_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(KIT_STDCELL)/spice/sg13g2_stdcell.spice
KIT_LEF := $(KIT_STDCELL)/lef/sg13g2_stdcell.lef
ADDERS_RUNS := build/signoff/crow8.sim.adders/spec/adders
ADDERS_CHECK_CORNER := typ_1p20V_25C
BENCH_CELLS := crow8_buf_1 crow8_inv_1 crow8_fa28_1 crow8_fatg_1 crow8_fa15_1

.PHONY: benches adders

benches: build/benches/adders.sp

# the kit ships no full adder, so its row is the adder that Yosys maps from the kit's typical cells
build/benches/kit_fa.json: benches/kit_fa.v $(KIT_TYP_LIB)
	@mkdir -p $(@D)
	yosys -q -p "read_verilog $<; synth -top kit_fa -flatten; abc -liberty $(KIT_TYP_LIB); opt_clean; write_json $@"

build/benches/adders.sp: benches/adders.tcl build/benches/kit_fa.json $(BENCH_CELLS:%=build/netlist/%.spice)
	$(TCLSH) benches/adders.tcl deck --mapped build/benches/kit_fa.json \
		$(foreach cell,$(BENCH_CELLS),--ports build/netlist/$(cell).spice) --ports $(KIT_SPICE) --out $@

# signoff runs the committed deck on its own extraction at both corners. It exits 1 when a row is
# missed, which signoff/pending lists and signoff run judges, so this rule goes on and requires
# instead that each corner's run ended and wrote its waveforms; the report reads them again
build/benches/adders.runs: benches/adders.sp benches/adders.tcl signoff/crow8.toml $(BENCH_CELLS:%=build/gds/%.gds) $(BENCH_CELLS:%=build/netlist/%.spice)
	@mkdir -p $(@D)
	rm -rf $(ADDERS_RUNS)
	signoff sim signoff/crow8.toml adders || echo "signoff sim: a row of the adder bench is missed"
	$(foreach corner,$(CORNERS),test -s $(ADDERS_RUNS)/$(corner)/adders.txt && grep -q '^adders done$$' $(ADDERS_RUNS)/$(corner)/run.log &&) touch $@

build/benches/check.dict: build/benches/adders.runs benches/adders_check.tcl build/lib/crow8_$(ADDERS_CHECK_CORNER).lib
	$(TCLSH) benches/adders_check.tcl --corner $(ADDERS_CHECK_CORNER) --kit $(KIT) --runs $(ADDERS_RUNS)/$(ADDERS_CHECK_CORNER) \
		--liberty build/lib/crow8_$(ADDERS_CHECK_CORNER).lib --folder build/benches/check --out $@

adders: build/benches/check.dict
	$(TCLSH) benches/adders.tcl report --runs $(ADDERS_RUNS) \
		$(CORNERS:%=--corner %) \
		--check $< --cells cells --kit_lef $(KIT_LEF) --kit_lib $(KIT_TYP_LIB) --out reports/adders.md --csv reports/adders.csv
