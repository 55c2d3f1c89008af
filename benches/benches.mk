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

.PHONY: benches adders adders-report fa15-cold

benches: build/benches/adders.sp build/benches/fa15_cold.sp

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

# crow8_fa15_1 on slow transistors at the slow corner's supply, at 125, 25 and -40 C, against the slow
# corner's Liberty, and its adder of block/adders4.v at the SDC's capture
build/benches/fa15_cold.sp: benches/fa15_cold.tcl benches/adders.tcl char/logic.tcl flow/libertyfile.tcl block/adders4.v build/netlist/crow8_fa15_1.spice build/netlist/crow8_buf_1.spice
	$(TCLSH) benches/fa15_cold.tcl deck --block block/adders4.v --ports build/netlist/crow8_fa15_1.spice \
		--ports build/netlist/crow8_buf_1.spice --out $@

FA15_COLD_RUNS := build/signoff/crow8.sim.fa15_cold/spec/fa15_cold
FA15_COLD_CELLS := crow8_fa15_1 crow8_buf_1

# the figures of each temperature; signoff sim exits 1 where a row is missed, which signoff/pending lists
fa15-cold: benches/fa15_cold.sp benches/fa15_cold.tcl benches/adders.tcl char/logic.tcl flow/libertyfile.tcl lib/crow8_slow_1p08V_125C.lib $(FA15_COLD_CELLS:%=build/gds/%.gds) $(FA15_COLD_CELLS:%=build/netlist/%.spice)
	rm -rf $(FA15_COLD_RUNS)
	signoff sim signoff/crow8.toml fa15_cold --corner slow_1p08V_125C --at temp=125,25,-40 || echo "signoff sim: a row of the fa15_cold bench is missed"
	@for temp in 125.0 25.0 -40.0; do \
	  test -s $(FA15_COLD_RUNS)/slow_1p08V_125C_temp_$$temp/post.log || exit 1; \
	  echo "ss, 1.08 V, $$temp C:"; sed 's/^/  /' $(FA15_COLD_RUNS)/slow_1p08V_125C_temp_$$temp/post.log; done
