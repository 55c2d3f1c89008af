Routed block
============

The block adders4 shows that the library's cells place, route and sign off
in rows. It holds a 4-bit ripple-carry adder of crow8_fa28_1 with its input
buffers and an inverter on the carry-out, 4-bit ripple-carry adders of
crow8_fatg_1 and crow8_fa15_1, each with its input and carry buffers, and a
tie cell. OpenROAD-flow-scripts
places and routes it on crow8Site with a platform that the build assembles in
build/platform/crow8/. The results are build/block/6_final.odb and
build/block/6_final.gds. The figures of the run (die, core, utilisation, wire
length, router violations, slack, carry delay, taps and supply pins) are in
the routed block report, reports/block.md, which flow/block_report.tcl writes
from the results of ``make block``, together with the load on each CO of
crow8_fatg_1 and crow8_fa15_1 against its max_capacitance. This chapter does
not repeat them.

The plan's block holds four 4-bit adders (*crow8 architecture*, section
Block). The adder with the domino carry chain waits for its cell and is
listed in signoff/pending.

Design
------

block/ holds the design and its flow configuration.

.. list-table:: Files of the block
   :header-rows: 1
   :widths: 30 70

   * - File
     - Contents
   * - block/adders4.v
     - The structural netlist of adders4, written in crow8 cells. The adders
       are instantiated by name, because ABC does not map a cell with two
       outputs.
   * - block/adders4.sdc
     - A virtual clock with input and output delays, crow8_buf_1 as the
       driving cell of the inputs, a load on the outputs, and design limits
       at the edges of the Liberty tables.
   * - block/config.mk
     - The flow's design configuration. It names the netlist and the SDC,
       sets the die and core area with the core origin on the site grid and
       the placement density, and holds the settings that keep the netlist.
       The rows are longer than the tap distance, so tapcell places inner
       taps as well as endcaps.
   * - block/dont_touch.tcl
     - Run by the flow after synthesis (POST_SYNTH_TCL). It connects the
       supply pins and marks all nets and cells dont_touch.

.. list-table:: Ports of adders4
   :header-rows: 1
   :widths: 25 15 10 50

   * - Port
     - Direction
     - Width
     - Function
   * - a
     - input
     - 4
     - first addend
   * - b
     - input
     - 4
     - second addend
   * - carry_in
     - input
     - 1
     - carry into bit 0
   * - sum
     - output
     - 4
     - sum = a + b + carry_in, modulo 16
   * - carry_out
     - output
     - 1
     - carry out of bit 3
   * - carry_out_inverted
     - output
     - 1
     - complement of carry_out
   * - fatg_a, fatg_b
     - input
     - 4
     - addends of the crow8_fatg_1 adder
   * - fatg_carry_in
     - input
     - 1
     - carry into its bit 0
   * - fatg_sum
     - output
     - 4
     - fatg_sum = fatg_a + fatg_b + fatg_carry_in, modulo 16
   * - fatg_carry_out
     - output
     - 1
     - carry out of its bit 3
   * - fa15_a, fa15_b
     - input
     - 4
     - addends of the crow8_fa15_1 adder
   * - fa15_carry_in
     - input
     - 1
     - carry into its bit 0
   * - fa15_sum
     - output
     - 4
     - fa15_sum = fa15_a + fa15_b + fa15_carry_in, modulo 16
   * - fa15_carry_out
     - output
     - 1
     - carry out of its bit 3
   * - high
     - output
     - 1
     - HI of crow8_tie, constant 1
   * - low
     - output
     - 1
     - LO of crow8_tie, constant 0

.. list-table:: Cells of adders4
   :header-rows: 1
   :widths: 30 17 53

   * - Instances
     - Cell
     - Use
   * - fa28_buffer_a_0 to fa28_buffer_a_3, fa28_buffer_b_0 to
       fa28_buffer_b_3
     - crow8_buf_1
     - Each bit of a and b reaches its adder through its own buffer.
   * - fa28_buffer_carry_in
     - crow8_buf_1
     - carry_in reaches the CI of fa28_bit_0 through this buffer. The
       carry-in comes from a port, because OpenSTA finds no path from a tie
       output.
   * - fa28_bit_0 to fa28_bit_3
     - crow8_fa28_1
     - One bit each. The CO of each bit drives the CI of the next bit
       directly, because the mirror adder's CO is a static CMOS output. The
       CO of fa28_bit_3 is carry_out.
   * - fa28_carry_inverter
     - crow8_inv_1
     - Drives carry_out_inverted from carry_out.
   * - fatg_buffer_a_0 to fatg_buffer_a_3, fatg_buffer_b_0 to
       fatg_buffer_b_3, fatg_buffer_carry_in
     - crow8_buf_1
     - The inputs of the crow8_fatg_1 adder, each through its own buffer,
       the carry-in among them.
   * - fatg_bit_0 to fatg_bit_3
     - crow8_fatg_1
     - One bit each.
   * - fatg_buffer_carry_1 to fatg_buffer_carry_3, fatg_buffer_carry_out
     - crow8_buf_1
     - The CO of each bit reaches the next CI, and the last CO reaches
       fatg_carry_out, through a buffer, because a transmission gate alone
       drives CO (Cells chapter).
   * - fa15_buffer_a_0 to fa15_buffer_a_3, fa15_buffer_b_0 to
       fa15_buffer_b_3, fa15_buffer_carry_in
     - crow8_buf_1
     - The inputs of the crow8_fa15_1 adder, each through its own buffer,
       the carry-in among them.
   * - fa15_bit_0 to fa15_bit_3
     - crow8_fa15_1
     - One bit each.
   * - fa15_buffer_carry_1 to fa15_buffer_carry_3, fa15_buffer_carry_out
     - crow8_buf_1
     - The CO of each bit reaches the next CI, and the last CO reaches
       fa15_carry_out, through a buffer, for the same reason.
   * - tie
     - crow8_tie
     - Drives high from HI and low from LO.

The tie cell has no timing arc, and high and low lie on no path that the
report measures. The instances and nets of each adder are named with its
prefix (fa28\_, fatg\_, fa15\_), so that the domino adder can join the
block with a prefix of its own.

reports/block.md gives the delay of each ripple carry at the slow corner,
read with OpenSTA from the routed database and the parasitics that the flow
extracted. It gives two spans for each adder, each as a minimum and a
maximum over the side states of the arcs and both edges. The first runs from
the carry-in port, less the input delay, to the carry-out port of the
crow8_fa28_1 adder and to the CO of bit 3 of the other two, on the path to
their carry-out ports, and includes the SDC's driving cell, the input buffer
and the wires. The second runs from the CI of bit 0 to the CO of bit 3. For
the crow8_fatg_1 and crow8_fa15_1 adders it includes the carry buffers.

The SDC times every port against a virtual clock of 4.5 ns, with 0.4 ns of
input and output delay. The S arc of crow8_fa15_1 takes about 2 ns at the
slow corner after its slowest preceding vector (Cells chapter), and the path
from fa15_b[0] through the carry chain to fa15_sum[3] missed a period of
3 ns by 0.95 ns. flow/block_report.tcl
stops with an error when OpenSTA finds no path between the ports or the path
does not pass the named CO, so a missing path is never reported as a delay.

The netlist is kept as written. block/config.mk names it in
SYNTH_NETLIST_FILES, so synthesis only copies it and maps nothing.
dont_touch.tcl marks every net and cell dont_touch, and the resizer leaves
such nets and cells alone. The configuration also turns off port buffering,
timing-driven global placement, the repair of tie fanout in the floorplan,
the timing repair after clock tree synthesis and the incremental repair in
global routing. No flow step therefore adds, removes or resizes a cell of
the netlist. The platform loads
only the crow8 LEF and Liberty files, and no cell of the kit's library can
enter the block. The only cells that the flow adds are crow8_tap in the
floorplan and crow8_fill_1 and crow8_fill_2 at the end of routing.

Platform
--------

``make block-platform`` assembles build/platform/crow8/ from the kit, the
project and OpenROAD-flow-scripts. block/config.mk points PLATFORM_DIR to this
folder.

.. list-table:: Contents of build/platform/crow8/
   :header-rows: 1
   :widths: 35 65

   * - Path
     - Source
   * - lef/sg13g2_tech.lef
     - the kit's technology LEF, linked from the kit's sg13g2_stdcell
       library
   * - lef/crow8_stdcell.lef
     - one library LEF, made of the site LEF (lef/crow8_site.lef) and the
       macro of each cell's LEF
   * - lib/crow8_CORNER.lib
     - the project's Liberty files, linked
   * - gds/CELL.gds
     - the built GDS of each cell, linked from build/gds/
   * - config.mk, make_tracks.tcl, tapcell.tcl, pdn.tcl, rail_vias.tcl
     - the project's platform scripts, copied from flow/platform/
   * - template.tcl, crow8.template
     - the template reader and the template, copied from flow/ for the
       scripts to read
   * - setRC.tcl, sg13g2.lyt, sg13g2.lyp, sg13g2.map, rcx_patterns.rules
     - wire RC, KLayout technology and layer properties, GDS layer map and
       extraction rules, linked from the ihp-sg13g2 platform of
       OpenROAD-flow-scripts

The platform's config.mk sets crow8Site as the placement site, crow8_tie as
the tie cell, crow8_buf_1 as the smallest buffer and the clock tree buffer,
crow8_tap as the tap, and crow8_fill_1 and crow8_fill_2 as fillers. Signals
route on Metal2 to Metal5, and the block's pins are placed on Metal3 and
Metal2. The flow times the slow corner. Antenna repair is turned off because
the library has no antenna diode.

Tracks
~~~~~~

make_tracks.tcl reads the site width, the row height and the track pitches
and offset from the template. It first checks that the core origin, measured
from the die origin, lies on a multiple of the site width in x and of the row
height in y. A core origin off that grid stops the flow with error FLW 900. make_tracks
counts from the die origin, so the script takes the track offsets modulo the
pitch from the core origin. The tracks of Metal1 to Metal5 then fall on the
template's tracks in every placed cell. TopMetal1 and TopMetal2 keep the
tracks of the kit's platform.

Taps
~~~~

tapcell.tcl places crow8_tap as the endcap at both ends of every row and as
the tap inside the rows, at the tap distance of the Template chapter (section
Tap cell). tapcell places the first inner tap one distance into each row, and
the endcaps keep the ends of the rows within reach of a tap.

Power grid
~~~~~~~~~~

pdn.tcl connects the VDD and VSS pins and builds one grid for the core.
Metal1 followpins lie on the cells' rails with the rail width of the
template. Straps of both supplies run on TopMetal1 and TopMetal2 and carry the
block's supply pins. Metal1 is connected to TopMetal1, and TopMetal1 to
TopMetal2. The grid has no ring, because the kit's platform sizes its ring for
a core of 100 um or more.

pdngen gives the Metal2 pad of each rail via its long overhang across the
rail, and that pad comes within the kit's Metal2 spacing (M2.b) of the Metal2
that crow8_fa28_1 and crow8_fatg_1 draw near their top and bottom edges. rail_vias.tcl, which
the flow runs after pdngen (POST_PDN_TCL), turns the Metal2 overhangs of the
rail vias along the rail, as the kit's via rules allow. The detailed router
does not report this spacing, and only the kit's DRC deck in signoff's routed
check finds it.

Running the flow
----------------

.. list-table:: Make targets of the block
   :header-rows: 1
   :widths: 30 70

   * - Command
     - What it does
   * - ``make block-platform``
     - assembles build/platform/crow8/
   * - ``make block``
     - assembles the platform, runs the flow in build/block/flow/ and copies
       6_final.odb and 6_final.gds to build/block/
   * - ``make block-report``
     - writes reports/block.md from the routed database, with timing at the
       slow corner on the parasitics that the flow extracted
   * - ``make template-deck-block``
     - runs the template deck's placement and tap-reach rules on
       build/block/6_final.gds, as the QA kit chapter describes

FLOW_HOME must name the flow folder of OpenROAD-flow-scripts. The flow's own
make runs with one job, because its steps follow one another, and NUM_CORES
(by default the machine's core count) is passed to its tools. Any change to
the platform files or to block/ reruns the whole flow from an empty work
folder. The flow's output goes to build/block/flow.log, and on a failure its
last lines are printed.

Two flow behaviours are worked around:

- A given netlist makes the flow's own stage targets redo synthesis and all
  stages after it. ``make block`` therefore runs the flow's ``place`` target
  and then the later stages as ``do-cts``, ``do-route``, ``do-finish`` and
  ``do-gds``, which check no dependency.
- global_connect skips dont_touch cells. dont_touch.tcl therefore connects the
  VDD and VSS pins with global_connect first and marks the cells dont_touch
  afterwards.

Carry path in ngspice
---------------------

flow/carry_path.tcl simulates one routed carry path of an adder in ngspice
and compares its delay with OpenSTA's delay for the same path at the same
corner. The path runs from the adder's carry-in port through its input
buffer and the CI to CO arc of every bit, with the buffer between bits where
the adder has one, to the CO of the last bit. The script finds the path in
the SPEF's connections from the instance prefix and the port names that it
is given, so any adder of the block can be run. ``make block-report`` runs
it for every adder and corner that flow/block.mk lists in CARRY_ADDERS and
CARRY_CORNERS_adder, with the adder's ports in CARRY_PORTS_adder, and each
run writes build/block/carry_path/ADDER_CORNER.dict. flow/block_report.tcl
puts the figures in reports/block.md and stops when a result is missing.

.. list-table:: Options of ``tclsh flow/carry_path.tcl run``
   :header-rows: 1
   :widths: 25 75

   * - Option
     - Meaning
   * - --adder
     - name of the run in the report
   * - --bits
     - instance prefix of the adder's bits, numbered from 0 (fatg_bit\_)
   * - --carry-in, --carry-out
     - the adder's carry ports
   * - --a, --b
     - the buses of the side inputs
   * - --a-level
     - level of A at every bit, 1 when not given; B takes the other level
   * - --corner, --liberty
     - the corner and its Liberty file
   * - --kit, --cells
     - the kit and the folder of extracted netlists (build/extracted)
   * - --results
     - the flow's results folder with 6_final.v, 6_final.spef and
       6_final.sdc
   * - --folder, --out
     - the run folder and the result file

The ngspice deck takes its header and .spiceinit from char/deck.tcl, so the
models, the single thread, the seed and the 10 ps time step are those of the
characteriser. It holds the extracted netlist of every instance on the path,
of the input buffers of the side inputs and of every cell with a pin on a
net of the path (fatg_buffer_carry_out and fa28_carry_inverter in adders4).
Every net that touches these instances is the RC network of its D_NET in
6_final.spef. A coupling capacitance goes to ground at the net's own node,
as OpenSTA reads it. An input of a cell outside the deck on such a net would
get its Liberty pin capacitance, and adders4 has none. Output ports carry the
SDC's loads, and the carry-in port is driven by the SDC's driving cell, which
a straight ramp of the SDC's input transition drives (1 ps where the
transition is 0). The side inputs are fixed levels at their ports and reach
the bits through their own routed buffers. Each carry-in edge runs from its
own operating point and lasts 5 ns after the ramp, and the run fails when
the last CO ends more than 2% of VDD from its rail or a time step exceeds
10 ps. The delay runs from the carry-in port's 50% point to the last CO's
50% point.

OpenSTA (``sta``) reads 6_final.v, the corner's Liberty file, 6_final.sdc
and 6_final.spef, sets the side ports with set_case_analysis, and takes the
maximum path from the carry-in port through the last CO to the carry-out port
for each carry-in edge. The run fails unless that path passes exactly the
pins of the traced path. OpenSTA puts the driving cell's delay on the edge
from the port to its load and counts it as the increase over the cell's
delay into no load. Its time at the port is therefore the arrival at the
port's load on the path, as report_checks prints it, and that arrival
includes the port's wire (0.1 ps in the ngspice runs below). The wire
capacitance of each net on the path as read from the SPEF must agree with
OpenSTA's report_net within 0.1%.

The difference is OpenSTA's delay less ngspice's, over ngspice's. A
difference over 10% either way is a miss. It is listed in reports/block.md
and printed by ``make block-report``, and it does not stop the build. The
script exits with an error when it cannot produce either delay: a missing
file, tool or net, an SPEF line that it cannot read, an ngspice or OpenSTA
log that lacks a figure, or a path that OpenSTA does not find.

The run leaves out the following:

- Neighbouring nets are quiet, so coupling shows as capacitance to ground
  and crosstalk is not simulated.
- Each edge starts from an operating point, so a weak inner node that
  remembers an earlier vector (crow8_fa15_1) starts from its settled level.
- Only one side state is run (A = 1 and B = 0 in every bit), and only
  OpenSTA's maximum path is compared.
- Supplies are ideal, and the wires are those of the flow's own extraction.

The figures below come from ``make block-report`` on the block as routed by
``make block`` in this tree (flow variant base), with the side inputs at
A = 1 and B = 0, in the CI run of a clean clone of commit aa24534. The
shared holds of the characteriser moved OpenSTA's falling figure of
crow8_fa15_1 at typ_1p20V_25C from 15.5% to 15.6% above ngspice.

.. list-table:: Carry path delays, carry-in port to the last CO
   :header-rows: 1
   :widths: 12 22 12 14 14 14 12

   * - Adder
     - Corner
     - Carry-in
     - ngspice (ns)
     - OpenSTA (ns)
     - Difference
     - Verdict
   * - fa28
     - slow_1p08V_125C
     - rising
     - 0.952
     - 0.908
     - -4.6%
     - within
   * - fa28
     - slow_1p08V_125C
     - falling
     - 1.044
     - 1.045
     - +0.0%
     - within
   * - fatg
     - slow_1p08V_125C
     - rising
     - 0.940
     - 1.066
     - +13.4%
     - miss
   * - fatg
     - slow_1p08V_125C
     - falling
     - 0.867
     - 0.919
     - +6.1%
     - within
   * - fatg
     - typ_1p20V_25C
     - rising
     - 0.580
     - 0.649
     - +11.9%
     - miss
   * - fatg
     - typ_1p20V_25C
     - falling
     - 0.526
     - 0.545
     - +3.6%
     - within
   * - fa15
     - slow_1p08V_125C
     - rising
     - 0.716
     - 0.972
     - +35.8%
     - miss
   * - fa15
     - slow_1p08V_125C
     - falling
     - 0.679
     - 0.810
     - +19.3%
     - miss
   * - fa15
     - typ_1p20V_25C
     - rising
     - 0.440
     - 0.623
     - +41.6%
     - miss
   * - fa15
     - typ_1p20V_25C
     - falling
     - 0.414
     - 0.478
     - +15.6%
     - miss

OpenSTA is slower than ngspice wherever the two differ by more than 5%, and
most of the difference lies in the buffers that drive a CI. OpenSTA loads
them with the pin capacitance of CI from the Liberty file, which is the
largest over the states of the other inputs, while the path's state draws
less. In the run before crow8_fatg_1 grew to 17 sites, whose differences
were within 0.3 points of those above, 94 ps of the 124 ps of the
crow8_fatg_1 adder at the slow corner lay in the four buffers that drive a
CI (the three carry buffers took 205 to 209 ps each in ngspice and 234 to
236 ps in OpenSTA), and the rest in the four CI to CO arcs (42 to 45 ps
against 49 to 52 ps). In the crow8_fa15_1
adder the Liberty file gives CI a rise capacitance of 14.39 fF at the slow
corner, from the state A = B = 0, where CI rising pulls the weak X and sn
with it. With A = 1 and B = 0, the state of the path, CI draws 7.51 fF, and
each carry buffer takes 149 to 153 ps in ngspice against 213 to 216 ps in
OpenSTA. The CI to CO arcs of crow8_fa15_1 take 33 to 37 ps in ngspice and
44 to 47 ps in OpenSTA, whose tables keep the slowest preceding vector. In
the same run the wire capacitance of fatg_carry_out_of[3] is 0.52471 fF as
read from the SPEF and 0.5247 fF in OpenSTA's report_net.

The misses stand in signoff/pending as measured misses, as do the loads on
the CO pins of crow8_fa15_1, 3.20 to 3.73 fF against its max_capacitance of
3 fF.

Sign-off
--------

signoff's routed check judges build/block/6_final.odb and
build/block/6_final.gds, which the [routed] table of signoff/crow8.toml
names. It requires that the block uses each row cell as it is now drawn and
that the GDS passes the kit's DRC deck and LVS. The block's timing, antennas
and density are not part of that check. ``make check`` routes the block,
writes the report and runs ``make template-deck``, which judges the block
with the deck's placement and tap-reach rules, before it runs signoff.
