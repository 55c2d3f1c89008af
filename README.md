# crow8

crow8 is a dense standard-cell library for the IHP SG13G2 process (1.2 V sg13_lv devices) on an 8-track row of 3.36 um, and a QA kit for the cell styles that the kit's own DRC and LVS accept without complaint: pass-transistor, transmission-gate, GDI and domino cells. The library is drawn on its own template (doc/template.rst) and signed off with the `signoff` command.

The library now holds crow8_inv_1, crow8_tap, crow8_fill_1 and crow8_fill_2 with the site crow8Site. What is not built or not met yet is listed in signoff/pending, one row each.

## Commands

On a fresh machine with the tools below, from the project's root:

| Command | What it does |
|---|---|
| `make` | builds every view of the library into build/: netlists from the schematics, GDS and LEF from the layouts, and the site LEF |
| `make check` | builds the views, runs the unit tests (closing with one `N passed, N failed` line) and runs `signoff run signoff/crow8.toml` whole |

`make -j N` shares N cores among the steps. `make update-views` copies the rebuilt LEF files over the committed ones after a layout change. `.ci/run` is what CI runs: it installs the distribution's packages that the project uses, sets HOME to an empty folder, runs `make check` and prints signoff/pending.

## Sign-off

The project's sign-off is `signoff run signoff/crow8.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and no release is cut while that list holds a row. signoff/crow8.limits.toml is the specification's part and is locked: it is a copy that signoff compares with the locked original.

## Tools

The project uses these tools where the machine has them. None of their files is copied into the repository.

| Tool | Used for |
|---|---|
| signoff | sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, specification rows and rebuilt views |
| xschem 3.4 | schematics and symbols, netlisted in batch |
| Magic 8.3 | layouts, GDS and LEF |
| netgen | LVS, run by signoff |
| KLayout 0.30 | the kit's DRC deck, run by signoff |
| ngspice 45 | benches and, later, characterisation |
| OpenROAD-flow-scripts | the routed block, once it is built |
| Tcl 8.6 with tcltest | flow scripts and unit tests |
| GNU make | the build |

The process kit is ihp-sg13g2 under `$PDK_ROOT`, which must be set.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/CELL/ | schematic, symbol, layout, LEF and Verilog of one cell |
| lef/ | the site LEF |
| flow/ | the template file and the scripts for netlists, GDS and LEF |
| benches/ | signoff benches |
| signoff/ | configuration, locked limits, pending list |
| tests/ | tcltest suites, cases/ written here, fixtures/ taken from elsewhere, faults/ |
| doc/ | reference manual |
