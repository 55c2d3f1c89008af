# crow8

crow8 is a dense standard-cell library for the IHP SG13G2 process (1.2 V sg13_lv devices) on an 8-track row of 3.36 um, and a QA kit for the cell styles that the kit's own DRC and LVS accept without complaint: pass-transistor, transmission-gate, GDI and domino cells. The library is drawn on its own template (doc/template.rst) and signed off with the `signoff` command.

The library now holds crow8_inv_1, crow8_buf_1, crow8_tie, crow8_fa28_1 (a 28-transistor mirror full adder), crow8_fatg_1 (a 20-transistor transmission-gate full adder), crow8_fa15_1 (a 15-transistor GDI and pass-transistor full adder), crow8_tap, crow8_fill_1 and crow8_fill_2 with the site crow8Site. What is not built or not met yet is listed in signoff/pending, one row each.

## Commands

On a fresh machine with the tools below, from the project's root:

| Command | What it does |
|---|---|
| `make` | builds every view of the library into build/: netlists from the schematics, GDS and LEF from the layouts, the site LEF, the Liberty files of both corners from ngspice characterisation, and the Verilog models |
| `make check` | runs every step of CI once, in this order, each closing with a `time STEP: N s` line: `layout` (netlists, GDS, LEF), `char` (extraction and characterisation), `views` (Liberty, Verilog, the generated layouts and the decks of the adder bench and of the bench fa15_cold), `char-check` (`make char-check` and `make levels`), `tests` (the unit tests, closing with one `N passed, N failed` line), `block` (the routed block, its report and the template deck on every cell, the abutment array and the block), `qa` (the QA kit's netlist checks on the library's and the IHP library's cells and their agreement run), `signoff` (`signoff run signoff/crow8.toml` whole) and `adders` (the adder figures, from the bench runs of that sign-off) |

`make -j N` shares N cores among the steps. `make char` runs only the characterisation and prints its ngspice time for each corner and for each cell by kind of run, and `make char-check` compares one table point of each cell with a 1 ps run and three pin capacitances with hand sums. `make levels` loads every node of crow8_fatg_1 and crow8_fa15_1 with the QA kit's test current at both corners, reads each weak node 2 ns after an input edge, and prints the weak ones. `make update-views` copies the rebuilt LEF, Liberty and Verilog files and the adder bench deck over the committed ones after a change. `make block` places and routes the block adders4 with OpenROAD-flow-scripts from `$FLOW_HOME`, into build/block/, and `make block-report` writes its figures to reports/block.md, with one routed carry path of each adder simulated in ngspice beside OpenSTA's delay for it, and the parts of the transmission-gate adders' differences that CI's capacitance and CO's slew explain. `make fa15-sizing` (not part of `make check`; about 40 minutes with `FA15_SIZING_JOBS=7` on eight cores, two ngspice runs at a time by default) runs the sizing and topology variants of crow8_fa15_1 in cells/crow8_fa15_1/variants.tcl on its extracted netlist, judges every edge after every preceding vector for a shoulder at the 50% line, and writes reports/fa15_sizing.md. `make template-deck` runs the template deck (doc/qa.rst) on every library cell alone, on the abutment array that qa/rules/abut.py builds and on the routed block, which `make block` must have routed, and `make template-deck-block` runs it on the routed block alone. `make qa` runs qa/qa.tcl, the threshold-drop and body-tie checks, on every library cell into build/qa/qa_verdicts.csv, which signoff holds equal to reports/qa_verdicts.csv, `make bodytie` fails on any bulk off its rail, and `make agreement` proves the threshold-drop verdicts against ngspice on the extracted cells at both corners and writes reports/qa.md. `make qa-cell NETLIST=FILE GDS=FILE LEF=FILE [CELL=NAME] [LIBERTY=FILE]` runs the QA kit on a handed cell: the netlist checks on its netlist (xschem, CDL, or plain SPICE with LIBERTY for the port directions) and the template deck on its GDS and LEF, ending with one verdict line, PASS, FLAGGED or REFUSED. It does not run the kit's DRC and LVS, extraction or timing, which are signoff's. `make qa-kit` runs the netlist checks on every combinational cell of the IHP standard-cell library, from its CDL and from its plain SPICE netlist, and writes build/qa/qa_kit.md, which signoff holds equal to reports/qa_kit.md. `make fa15-cold` runs the bench fa15_cold under `signoff sim` on slow transistors at 1.08 V at 125, 25 and -40 C: six sum arcs of crow8_fa15_1 against its slow_1p08V_125C table entries, and the cell's adder from block/adders4.v, driven, loaded and read at the capture time as the block's SDC says (doc/cells.rst, crow8_fa15_1). `make adders` runs the adder bench under `signoff sim` at both corners, compares one of its delays with OpenSTA and one row's power with a hand sum, and writes reports/adders.md and reports/adders.csv (doc/adders.rst). `make check` does the same from the runs of its own `signoff run`, whose spec check simulates the bench, so the bench is simulated once. `.ci/run` is what CI runs: it installs the distribution's packages that the project uses, sets HOME to an empty folder, runs `make -j N check` on the machine's N cores and prints signoff/pending.

## Sign-off

The project's sign-off is `signoff run signoff/crow8.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and no release is cut while that list holds a row. signoff/crow8.limits.toml is the specification's part and is locked: it is a copy that signoff compares with the locked original.

## CI

`.ci/run` installs the distribution's packages that the project uses, checks that every tool and the kit are on the machine, sets HOME to an empty folder under build/, runs `make -j N check` on the machine's N cores and prints signoff/pending. `make check` runs each step once and prints `time STEP: N s` after it, and the char step also prints the ngspice time of each corner and of each cell by kind of run. CI fails when a step fails, and the sign-off step fails on SIGNOFF FAIL or ERROR.

Step times of `taskset -c 0,1 .ci/run` on a clean clone, on two cores of this machine:

| Step | 7a2c9ff | aa24534 |
|---|---|---|
| layout | 5 s | 6 s |
| char | 1688 s | 1407 s |
| views | 2 s | 1 s |
| char-check (`make char-check`, `make levels`) | in the signoff step | 19 s |
| tests | 171 s | 162 s |
| block (route, report, template deck) | 172 s | 128 s |
| qa (body ties, verdicts, the IHP cells, agreement) | 343 s | 32 s |
| adders | 179 s, before qa | 15 s, after signoff |
| signoff | 765 s | 405 s |
| whole run | 55 min 25 s | 36 min 16 s |

In the run of 7a2c9ff the signoff step was `make check`, which ran the unit tests, the template deck, `make char-check` and `make levels` a second time before `signoff run`, and the adders step simulated the adder bench under `signoff sim`, which the spec check of `signoff run` then simulated again. In the run of aa24534 each step ran once and the adder report was written from the spec check's runs. Both runs ended SIGNOFF OPEN with 11 checks passed, arcs (833 of 874) and spec (9 of 21) open, and 448 of 448 node levels in agreement. `make step-table LOGS="LABEL=LOG ..."` prints such a table from logs of `make check`.

The steps became shorter because the agreement run and the operating points of `make levels` take one ngspice process a cell and corner with one operating point per case, the characteriser simulates each hold of crow8_fa15_1 once and starts every edge after it from its state (doc/characterisation.rst, Shared holds), make starts the dearest cells' runs first, the template deck runs each cell beside the block's flow, and the unit test files run side by side. The plan's budget is 30 minutes on two cores, and the run of aa24534 is over it, so signoff/pending keeps plan:figure:ci_time. Of its 36 minutes the characterisation took 23 (2768 s of ngspice on two cores, of which crow8_fa15_1 1528 s, crow8_fa28_1 611 s and crow8_fatg_1 616 s) and `signoff run` 7. The same decks have taken up to half as long again from one run to another on this machine: crow8_fa28_1 at slow_1p08V_125C, whose decks none of these changes touched, took 241 s of ngspice in the run of 7a2c9ff, 356 s in a run of 2fb3852 and 307 s in the run of aa24534.

## Tools

The project uses these tools where the machine has them. None of their files is copied into the repository.

| Tool | Used for |
|---|---|
| signoff | sign-off: DRC, abutment, LVS, extraction, LEF, originality, the routed block, logic, Liberty, arcs, specification rows and rebuilt views |
| xschem 3.4 | schematics and symbols, netlisted in batch |
| Magic 8.3 | layouts, GDS and LEF |
| netgen | LVS, run by signoff |
| KLayout 0.30 | the kit's DRC deck, run by signoff, and the template deck with its abutment array (KLayout Ruby and Python) |
| ngspice 45 | benches and characterisation |
| OpenSTA and Yosys | read the Liberty files in the unit tests; OpenSTA also times a path through crow8_fa28_1 in tests/sta.test and one arc of the adder bench, and Yosys with ABC maps the kit's stand-in full adder |
| Icarus Verilog 13 | runs the Verilog models in the unit tests |
| OpenROAD-flow-scripts | routes the block |
| Tcl 8.6 with tcltest | flow scripts and unit tests |
| Python 3 | the generators of the layouts and schematics of crow8_fatg_1 and crow8_fa15_1, and the abutment array's builder with the klayout module |
| GNU make | the build |

The process kit is ihp-sg13g2 under `$PDK_ROOT`, which must be set. `$FLOW_HOME` must name the flow folder of OpenROAD-flow-scripts for the block.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/CELL/ | schematic, symbol, layout, LEF and Verilog of one cell |
| lef/ | the site LEF |
| lib/ | Liberty files by corner, generated by char/liberty.tcl |
| char/ | the characteriser and the Liberty writer |
| flow/ | the template file, the scripts for netlists, GDS, LEF and Verilog, the shared part of the layout generators, and the block's platform scripts, report script and carry-path run |
| block/ | the block adders4, with 4-bit ripple-carry adders of crow8_fa28_1, crow8_fatg_1 and crow8_fa15_1: netlist, SDC, flow configuration and dont_touch script |
| qa/ | the QA kit: the template deck, its runner and the abutment array's builder, the threshold-drop and body-tie checks with their netlist reader and agreement run, the runners for a handed cell and for the IHP library's cells, and the node-level bench |
| reports/ | the routed block report (`make block-report`), the adder figures with their CSV (`make adders`), the QA verdicts (`make qa`) and their agreement with ngspice (`make agreement`), and the QA kit's verdicts on the IHP library's cells (`make qa-kit`) and the sizing variants of crow8_fa15_1 (`make fa15-sizing`), all generated |
| benches/ | signoff benches, the adder bench's generator, reader and checks, and the generator and reader of the bench fa15_cold |
| signoff/ | configuration, locked limits, pending list |
| tests/ | tcltest suites, cases/ written here, fixtures/ taken from elsewhere, faults/ |
| doc/ | reference manual |
