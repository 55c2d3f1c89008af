QA kit
======

The QA kit holds the checks that are run on a handed cell or block. It holds
the template deck in qa/rules/template.drc, with its runner
qa/rules/template_deck.tcl and the abutment array that qa/rules/abut.py
builds, the netlist checks qa/tdrop.tcl and qa/bodytie.tcl with their reader
qa/netlist.tcl and qa/qa.tcl that runs both, their agreement run against
ngspice in qa/agreement.tcl, the runners qa/cell.tcl for a handed cell and
qa/kit.tcl for the kit's own cells, and the node-level bench qa/levels.tcl. The deck reads a GDS file in KLayout and
judges what the crow8 template adds to the kit's own rules: rails, pins on
tracks, well and implant bands, gate windows, edge clearances, the cell
boundary, the placement of cells in rows and the reach of taps. The kit's DRC
deck judges spacing and width, and signoff runs it, so the template deck does
not repeat those rules. The netlist checks read a cell's schematic netlist and
judge the levels that its nodes reach and the ties of its device bodies, which
the kit's LVS accepts whatever they are.

Template deck
-------------

The deck runs in one of four modes, which the runner's ``--mode`` names.

.. list-table:: Modes of the template deck
   :header-rows: 1
   :widths: 12 30 58

   * - Mode
     - Input
     - Rules
   * - cell
     - one library cell alone
     - the cell rules. Tap reach is left out, because a tapless cell is out
       of reach by design, and the summary line says so.
   * - array
     - the abutment array
     - the placement rules. Tap reach is left out, as in signoff's own
       abutment array, because the array does not hold a tap within reach
       of every cell.
   * - block
     - a routed block
     - the placement rules and the tap-reach rule
   * - reach
     - any layout
     - the tap-reach rule alone

Every limit comes from flow/crow8.template, which the runner reads and passes
to the deck, and the Template chapter gives its reason. A template with a key
missing or garbled stops the run.

Cell rules
~~~~~~~~~~

.. list-table:: Cell rules and their limits
   :header-rows: 1
   :widths: 18 52 30

   * - Category
     - Flags
     - Limits (template key)
   * - rail_width
     - a VSS or VDD rail whose Metal1 band over the whole cell width is not
       exactly the rail width, centred on the bottom or the top edge
     - 0.28 um (rail_width)
   * - rail_layer
     - an edge that no Metal1 covers over the whole cell width
     - none
   * - pin_off_track
     - a signal pin whose Metal1 holds no Via1 landing centred on an access
       point (0.24 + 0.48 i, 0.42 j) inside the cell, with j from the lowest
       to the highest pin track
     - landing 0.29 x 0.21 um (landing_width, landing_height), tracks 2 to 6
       (pin_track_low, pin_track_high), pitches 0.48 and 0.42 um
   * - nwell_edge
     - NWell other than the band from 1.62 to 3.67 um that reaches 0.31 um
       past both sides
     - nwell_bottom, nwell_top, nwell_overhang
   * - psd_edge
     - pSD other than the band from 1.62 to 3.36 um that reaches 0.18 um past
       both sides. In the tap cell, the pSD island that does not touch the
       band and the opening in the band around the ntap are the stated
       exceptions.
     - psd_bottom, psd_top, psd_overhang
   * - gate_window
     - an NMOS channel (GatPoly over Activ outside NWell) outside y 0.27 to
       1.31 um, or a PMOS channel (inside NWell) outside y 1.93 to 3.06 um
     - nmos_window_bottom, nmos_window_top, pmos_window_bottom,
       pmos_window_top
   * - edge_clearance
     - Activ closer than 0.105 um, GatPoly or Cont closer than 0.09 um, or
       Metal1 that does not touch a rail closer than 0.09 um to the left or
       right side
     - edge_activ, edge_gatpoly, edge_cont, edge_metal1
   * - metal2_edge
     - Metal2 closer than 0.36 um to the top or the bottom edge
     - metal2_edge
   * - cell_width
     - a PR boundary that is not a whole number of 0.48 um sites wide
     - site_width
   * - boundary
     - a PR boundary that is not one box at the origin, one row (3.36 um)
       high, or that differs from the SIZE of the cell's LEF
     - row_height

A pin is the merged Metal1 (8/0) polygon that a Metal1 text (8/25) touches.
Magic writes no Metal1 pin shapes (8/2) for the point labels of the crow8
layouts, so 8/2 is never taken as the pin. The labels VDD and VSS name the
rails and are not pins. A signal label with no Metal1 under it stops the run,
and so does a signal port of the cell's schematic that has no label. A cell
with no PR boundary stops the run.

Placement rules
~~~~~~~~~~~~~~~

On the array and on a routed block the deck judges placement and junctions.
It does not judge each cell's geometry again, because the bands of
neighbouring rows merge across the shared rail and a cell's own edges are no
longer visible there. Spacing across a junction is the kit's rule, which
signoff's abutment check runs. A placed cell is an instance of the top cell
whose master has a PR boundary. Instances without one, such as vias, are
routing.

.. list-table:: Placement rules
   :header-rows: 1
   :widths: 18 82

   * - Category
     - Flags
   * - master
     - a placed cell whose master is not one of the library cells that
       ``--cells`` names
   * - orientation
     - a placed cell in an orientation other than N, FS, FN or S
   * - origin_grid
     - a placed cell whose PR boundary does not start on the 0.48 x 3.36 um
       grid
   * - row_rails
     - two cells that meet side by side, or across the edge between two
       rows, with a VDD rail against a VSS rail. N and FN put VSS at the
       bottom, FS and S put VDD there.
   * - rail_continuity
     - Metal1 missing from a rail within one half site of a junction between
       two cells of a row
   * - nwell_band, psd_band
     - the merged NWell or pSD against the union of the bands that the
       template states for every placed cell. A notch or gap where the bands
       merge is flagged. The tap's ptap island and ntap opening are the
       exceptions of the pSD band, as in the cell rules.

Tap-reach rule
~~~~~~~~~~~~~~

The rule reads Activ (1/0), GatPoly (5/0), Cont (6/0), pSD (14/0) and NWell
(31/0) from one top cell. Activ under pSD is P+, and Activ outside pSD is N+.
The shapes are taken as follows.

.. list-table:: Shapes of the tap-reach rule
   :header-rows: 1
   :widths: 25 75

   * - Shape
     - Taken as
   * - P+ Activ in NWell
     - the part of P+ Activ inside NWell, which must lie within reach of an
       ntap of the same NWell
   * - N+ Activ in PWell
     - the part of N+ Activ outside NWell, which must lie within reach of a
       ptap
   * - ntap
     - N+ Activ inside NWell that touches no GatPoly and overlaps a Cont
   * - ptap
     - P+ Activ outside NWell that touches no GatPoly and overlaps a Cont

A Cont that only abuts an Activ does not make it a tap.

The reach is the template's tap_reach (Template chapter, section Tap cell),
which the runner reads from flow/crow8.template and passes to the deck.
Distance is measured in a straight line. Each tap is grown by a polygon disk
whose radius is the reach, and a checked shape outside the grown taps is a
violation. The disk's vertices are rounded towards its centre, so the disk
lies inside the circle of the reach. It meets the circle along the axes and
falls short of it by about two database units at most elsewhere, and no tap
is credited beyond the reach.

A tap is credited in its own well only. An ntap's disk is clipped to the
merged NWell that holds it, so an ntap ties no P+ Activ in another NWell,
however close. A ptap ties the substrate, which is one piece, and its disk is
not clipped. An ntap does not tie N+ Activ in PWell, and a ptap does not tie
P+ Activ in NWell.

.. list-table:: Categories of the report
   :header-rows: 1
   :widths: 25 75

   * - Category
     - Flags
   * - tap_reach_nwell
     - P+ Activ in NWell farther than the reach from every ntap of its own
       NWell
   * - tap_reach_pwell
     - N+ Activ in PWell farther than the reach from every ptap

Abutment array
~~~~~~~~~~~~~~

qa/rules/abut.py (KLayout Python) writes one GDS file from the cells' GDS
files in build/gds/. For every ordered pair of row cells (A, B) and every
combination of N and FN for the two, it places A and B side by side in one
row, and B and A in the row above, flipped about the shared VDD rail (FS for
N, S for FN). Every cell thus meets every cell across a side and across a
rail. The blocks stand two sites apart, sixteen to a line, with one empty row
between lines. For the nine row cells the array holds 324 blocks and 1,296
cells. It is built in build/qa/template/ and never committed.

Runner
~~~~~~

The runner is called as follows::

   tclsh qa/rules/template_deck.tcl --mode cell|array|block|reach
       [--template FILE] [--top CELL] [--report FILE.lyrdb]
       [--lef FILE] [--schematic FILE] [--tap CELL] [--cells NAMES] FILE.gds

.. list-table:: Arguments of the runner
   :header-rows: 1
   :widths: 25 75

   * - Argument
     - Meaning
   * - FILE.gds
     - the one GDS file to check
   * - ``--mode``
     - the mode, which is required
   * - ``--template FILE``
     - the template that gives every limit, by default flow/crow8.template
   * - ``--lef FILE``
     - cell mode: the LEF whose SIZE the boundary must equal, required
   * - ``--schematic FILE``
     - cell mode: the schematic netlist whose signal ports must have labels,
       required, read by the netlist checks' reader (section Reading a
       netlist), so a netlist that the reader refuses stops the deck too
   * - ``--tap CELL``
     - the tap cell, whose pSD island and ntap opening are exceptions
   * - ``--cells NAMES``
     - array and block modes: the library's cells, required
   * - ``--top CELL``
     - the cell to check, by default the layout's only top cell
   * - ``--report FILE.lyrdb``
     - the KLayout report database, by default the GDS file's name with
       .lyrdb

The environment variable KLAYOUT names the klayout program, which is
otherwise taken from PATH. A report left from an earlier run is deleted
before the deck starts, so that it cannot be read as the new one.

The runner prints one line for each violation, with the category, the
bounding box of the shape in um, the cell and the category's description.
The last line is the summary. In reach mode it has one of these forms (R is
the reach)::

   template.drc: FILE.gds: passed, tap reach R um
   template.drc: FILE.gds: N violations, tap reach R um

The other modes add the mode, the count of placed cells in array and block
mode, the count of each category that was flagged, and what was left out,
for example::

   template.drc: FILE.gds: 1 violation (cell rules: pin_off_track 1), tap reach left out (a cell alone is out of reach by design)

.. list-table:: Exit codes of the runner
   :header-rows: 1
   :widths: 10 90

   * - Code
     - Meaning
   * - 0
     - no violation
   * - 1
     - one or more violations
   * - 2
     - the input cannot be read or judged, with the reason on standard
       error. This covers a missing file, a file that is not GDS or is cut
       short, a layout with no top cell, several top cells without
       ``--top``, a cell that does not exist, a cell with no Activ or no
       NWell in a run that judges tap reach, a template with a key missing
       or garbled, a cell with no PR boundary, a signal label on no Metal1,
       a schematic port with no label, an array or block with no placed
       cell, wrong arguments, and a KLayout run that did not finish or wrote
       an incomplete report.

Make targets
~~~~~~~~~~~~

``make template-deck`` runs the deck on every library cell alone, builds the
abutment array and runs the deck on it, and runs it on the routed block,
build/block/6_final.gds, which ``make block`` must have routed before. It
prints the summary line of each run, the array's size and the deck's time on
the array, and fails when any run fails or cannot run. Each cell and the array
are make targets of their own (``template-deck-cell-CELL``,
``template-deck-array``), so ``make -j N`` runs them side by side, and the
block's run comes last. ``make check`` runs it in its block step, beside the
block's flow. The listings and reports go to build/qa/template/.

``make template-deck-block`` runs the deck on the routed block alone and
routes the block first when needed. BLOCK_GDS names another GDS file, and
BLOCK_TOP a top cell. The listing goes to build/qa/template_block.log and the
report to build/qa/template_block.lyrdb.

Limits
~~~~~~

The deck has these limits:

- It does not check whether a tap is connected to its supply. A tap counts by
  its layers alone, and the connection is left to LVS.
- A butted ntap is judged by its N+ part. That part counts as an ntap when a
  Cont overlaps it, and the P+ part beside it is checked as P+ Activ in
  NWell.
- P+ Activ outside NWell and N+ Activ inside NWell are not checked.
- A gzipped GDS file is refused as not a GDS file, although KLayout could
  read it.
- The rails are judged by their Metal1 alone. Which rail carries VDD and
  which VSS is left to LVS, and so is the connection of a pin's Metal1 to
  its net.
- In array and block mode only the instances of the top cell are judged, so
  a cell placed inside a subcell is not seen.
- A rotated cell is flagged for its orientation, and its rails and
  junctions are not judged further.

Tests
~~~~~

tests/template_deck.test runs the deck through the runner, with its exit
codes, on drawn cases and on rows of the built library cells. It runs under
``make test``, which builds the cells' GDS first. The drawn cells start from
one cell that meets every rule at its stated value and change one shape by
one grid step (5 nm) at a time.

.. list-table:: Cases of tests/template_deck.test
   :header-rows: 1
   :widths: 25 75

   * - Group
     - Cases
   * - Drawn, passing
     - taps within reach in each well, the nearer of two taps in both
       orders of drawing, taps at both ends, a diagonal within reach, a
       shape at the reach, a butted ntap
   * - Drawn, failing
     - a shape just past the reach in each well, the nearer of two taps
       just out of reach in both orders of drawing, a tap of the other well
       only, N+ Activ on a gate, N+ Activ without Cont or with an abutting
       Cont, an ntap in another NWell, a diagonal just past the reach
   * - Library rows
     - crow8_inv_1 in a row with taps at both ends, crow8_inv_1 alone,
       crow8_inv_1 one site past the reach of a tap
   * - Cells, passing
     - every rule at its stated value, channels at the edges of their
       windows, Activ at its clearance from both sides, a pin that is exactly
       the landing, Metal2 at 0.36 um from both edges, the built crow8_tap
       with its pSD exceptions
   * - Cells, failing
     - rails of 0.27 and 0.29 um and a 0.28 um rail 5 nm off centre, a rail
       5 nm short of the width and none, NWell edges 5 nm low, high and
       short of the overhang, a pSD edge 5 nm high, a pSD island outside
       the tap, a pin 5 nm short of the landing and one 5 nm off its access
       point, the one pin off track of two in both orders of drawing, NMOS
       and PMOS channels 5 nm past their windows, Activ 5 nm inside its
       clearance at either side, Metal1 and Cont inside their clearance,
       Metal2 5 nm closer to either edge, a boundary 5 nm wider than whole
       sites, 5 nm higher than a row, or unlike the LEF
   * - Arrays
     - two rows in N, FN, FS and S with taps (passing), a cell turned by 90
       degrees, an origin one grid step off, VSS against VDD at a side and
       across a rail, a cell outside the library, a rail broken at a
       junction, an NWell notch and a pSD gap where the bands merge
   * - Inputs
     - several top cells with and without ``--top``, no cell, a missing
       file, a text file, a truncated GDS, no NWell, no Activ, a garbled
       tap_reach, a template with rail_width missing, no arguments, no mode,
       a cell run without its LEF, a signal label on no Metal1, a schematic
       port with no label, a block run that places no cell, and the deck run
       without the template's values

Planted faults
~~~~~~~~~~~~~~

Each [[fault]] entry of signoff/crow8.toml applies a patch under
tests/faults/ to a copy of the project, and signoff's faults check confirms
on every run that the command passes on a clean copy and fails on the
patched one with the stated words.

.. list-table:: Faults of the QA kit
   :header-rows: 1
   :widths: 20 50 30

   * - Fault
     - Patch
     - Must fail
   * - no_endcaps
     - drops the endcaps from the platform's tapcell.tcl, so taps stand only
       inside the rows, and the block is routed again
     - ``make template-deck-block`` with the tap-reach violations
   * - nwell_edge_shifted
     - moves the lower edge of crow8_inv_1's NWell up by 5 nm
     - ``make template-deck`` with nwell_edge
   * - pin_off_track
     - moves the Metal1 of crow8_inv_1's A pin right by 5 nm
     - ``make template-deck`` with pin_off_track
   * - pmos_bulk_moved
     - moves the bulk of crow8_inv_1's PMOS from VDD to Y in the schematic
     - ``make bodytie`` with the flagged bulk
   * - fa15_tg_cut
     - removes MPc1, the PMOS of the gate that passes CI to CO, from
       crow8_fa15_1's schematic; the layout is left as drawn, because the
       check reads the schematic netlist
     - ``tclsh qa/qa.tcl --node CO`` with CO flagged

Reading a netlist
-----------------

The netlist checks read one subcircuit of the netlist that a user is handed:
an xschem netlist, the kit's CDL, or a plain SPICE netlist such as the kit's
own. Names of nets, ports, devices and subcircuits are compared without case,
as SPICE reads them, and each is printed with the spelling of its first use,
which for a port is the ``.subckt`` line's. The rails are the nets named VDD
and VSS in any case. A line that starts with ``+`` continues the line before
it, and an error names the line where the element starts.

Every line inside the subcircuit is accounted for:

.. list-table:: Elements of a netlist
   :header-rows: 1
   :widths: 35 65

   * - Element
     - Taken as
   * - M or X line of sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos or
       sg13_hv_pmos, with drain, gate, source and bulk
     - a device, judged
   * - X line of ntap1 or ptap1
     - a wire that ties a well or the substrate, read by the body-tie check
   * - R line, or X line of rsil, rhigh or rppd
     - a wire between its first two nodes, whose nets take the name of the
       port or rail among them
   * - C line, or X line of cap_cmim or cap_rfcmim
     - left out of the levels and counted in the summary line
   * - any other element, such as a diode, a source, or a call of any other
       subcircuit or model
     - refused with its line number, because a skipped element can leave a
       node floating or hide one
   * - ``.param``
     - passed over, because it adds no element
   * - any other dot command inside the subcircuit, such as ``.include``
     - refused with its line number
   * - ``*.PININFO``
     - the port directions, below
   * - any other comment line
     - passed over

Resistors that join two ports, or a port and a rail, are refused, because
the nets could not be judged apart, and so is a resistor from a rail to a
net of a channel or a gate, which is a load that switch-level levels cannot
judge. A tie that lands on a net of a channel or a gate, a device with
``m=0``, which ngspice leaves out, and a second definition of the cell are
refused too. A ``PARAMS:`` list on the ``.subckt`` line, CDL's ``/`` before a
subcircuit name, inline comments after ``$`` or ``;`` and comment lines
between a line and its continuation are passed over, as ngspice reads
them.

Port directions come from the PININFO comment of xschem and CDL, or from the
cell's pins in a Liberty file given with ``--liberty FILE``, such as the
kit's for its plain SPICE netlist. Every port of the ``.subckt`` line needs
exactly one direction, and every direction a port, because a port misread as
an input is never judged and the cell would pass silently. The run stops
with exit 2 and names the port when a PININFO entry names no port, gives a
port a direction twice, or leaves a port out, when a Liberty pin is not a
port or a port is not a pin, and when the PININFO and the Liberty file
disagree. The rails take no direction from a Liberty file, which may list
them as pg_pin groups or not at all. A signal port marked inout is refused,
because the check judges a signal port as an input or an output. The run
also stops when the cell drives a port marked as an input, and when a cell
has inputs and no output. The cell drives an input when, in some vector,
conducting devices join it to a rail at the other level, directly or across
inner nodes, or one conducting device joins it to another input at the other
level. Two inputs that meet across an inner node make a fight on that node.
A device that conducts from one rail to the other is a short that no node
shows, and it stops the run too.

An output with a three-state condition, the ``three_state`` attribute of its
Liberty pin or ``--three-state PIN=EXPR`` on the command line, is judged
against that condition. In the vectors where the condition holds, the output
must float, and it is then off by design. Anything else there is flagged as
not off, and elsewhere the output is judged as any other.

Threshold-drop check
--------------------

qa/tdrop.tcl judges every net except the rails and the inputs in every
input vector at switch level. A device conducts when its gate is at the
level that turns it on, and a level that is weak still turns a device on.
Each net then takes its level from the rails and inputs that conducting
devices tie it to:

.. list-table:: Levels of the threshold-drop check
   :header-rows: 1
   :widths: 20 80

   * - Level
     - When
   * - strong
     - a path of PMOS devices to a high, or of NMOS devices to a low, ties the
       net to a rail or an input, so a restoring device among the paths makes
       the level strong
   * - weak high, weak low
     - the net reaches a high only through paths with an NMOS, or a low only
       through paths with a PMOS
   * - floating
     - no conducting device ties the net to a rail or an input
   * - fight
     - conducting paths tie the net to a high and to a low at once
   * - undecided
     - a device whose gate is undecided could drive the net, or a weak level
       on it the other way

A strong level holds against a device whose gate is undecided, as a driver
holds its node against a pass device. A device whose gate is tied to its
drain or source is a diode. A net that nothing else drives leaks through an
NMOS diode to within a threshold of a low, or through a PMOS diode to within
a threshold of a high, and takes that level as weak. The kit's tie cells
bias their inner node this way. A diode whose node is in a fight conducts,
because the fight is its own current. The levels are settled again until no
net changes, and a cell that has not settled after four rounds for each net
stops the check with exit 2. A cell that holds state is judged from a stated start rather
than vector by vector: ``--start NET=0|1`` gives the start, and crow8_tie is
judged from the power-up state that benches/tie_powerup.sp holds to its
specification rows, HI high and LO low. Without a start its two nets are
undecided. A start is refused on a cell with inputs, because only the
power-up state would be judged and every input vector would be left out.

A net is flagged when it is weak, floating, in a fight or undecided in some
vector and drives a gate or is an output. A fight is flagged wherever it is,
because it is a current between the rails or between two drivers. A net
that is weak but drives no gate, such as the inner node of a series stack,
is reported and not flagged.
The verdict of each net names the vectors of each level and the gates that
the net drives. A three-state output that is strong wherever it is enabled
and floats wherever it is off gets the verdict three-state and is not
flagged.

Body-tie check
--------------

qa/bodytie.tcl requires that each PMOS bulk reaches VDD and each NMOS bulk
reaches VSS as LVS sees it, with the ntap1 and ptap1 devices and resistors
taken as wires. A bulk on any other net, an inner node, an input or the
other rail, is flagged with the device and the net, and so is a bulk whose
ties reach both rails. A cell with no ties of its own is read with the ties
of crow8_tap (``--tap``), which joins well to VDD and sub! to VSS. The
tap's ties reach only nets that carry bulks alone, so a signal net of the
cell that shares a name with the tap's well is not tied by them. For the
tapless row cells, whose schematics name the bulk VDD or VSS, the check
reduces to the net's name, because LVS gives an untied well the schematic's
body net.

This is also its limit. A handed cell whose PMOS sits in an NWell island that
no tap reaches still names the bulk VDD, and bodytie passes it
(tests/bodytie.test, bodytie-miss-1, a listed miss in signoff/pending). The
template deck's tap-reach rule and the kit's LU.a catch it in a block.

Verdicts
--------

``tclsh qa/qa.tcl CELL.spice`` runs both checks and prints one verdict a
node and one a device bulk, with ``--cell NAME`` for a netlist of many
subcircuits, ``--liberty FILE``, ``--three-state PIN=EXPR``, ``--tap``,
``--start`` and ``--csv FILE`` as above. ``--node NAME`` limits the verdict
to one node and leaves the bulks out. The last line counts the nodes, the
bulks and the flagged ones, and each kind of element::

    qa crow8_inv_1: 1 nodes, 2 bulks, 0 flagged; 2 MOS, 0 ties, 0 resistors, 0 capacitors

It exits 0 when nothing is flagged, 1 when anything is, and 2 when the
netlist cannot be read or accounted for as above (a missing file, a
subcircuit with no ``.ends``, a device line cut short, an element it cannot
account for, a port without exactly one direction, a missing or garbled
Liberty file) or a node that ``--node`` names does not exist.

``make qa`` writes build/qa/qa_verdicts.csv for every library cell. A cell
with weak nodes by design, crow8_fa15_1, is flagged there and does not stop
the build. reports/qa_verdicts.csv is the committed copy, generated by the
same run, and signoff's [[rebuilt]] holds it equal to the fresh one, so any
change in a verdict fails the sign-off. ``make bodytie`` runs the body-tie
check on every library cell and fails when a bulk is flagged.

A handed cell
-------------

``make qa-cell NETLIST=FILE GDS=FILE LEF=FILE [CELL=NAME] [LIBERTY=FILE]``
runs every check of the kit on one cell: the netlist checks through qa/qa.tcl
on its netlist, with the ties of crow8_tap for a tapless cell and the port
directions of LIBERTY when it is given, and the template deck in cell mode on
its GDS and LEF. CELL defaults to the GDS file's name. qa/cell.tcl prints
both listings and one last line::

    qa-cell crow8_inv_1: netlist checks passed, template deck passed: PASS

The verdict is FLAGGED when either check flags something and REFUSED when
either cannot run, with exit 1 and 2. The kit's DRC and LVS, extraction and
timing are not run here. They are signoff's checks.

The kit's cells
---------------

``make qa-kit`` runs qa/kit.tcl, which judges every combinational cell of the
kit's standard-cell library twice, from its CDL and from its plain SPICE
netlist, with the port directions and three-state conditions of its typical
Liberty file. A cell is combinational when its Liberty entry has an output
pin and no ff, latch or statetable group and is not a clock-gating cell,
which gives 60 of the library's 84 cells. Both forms must give every node the
same verdict. A disagreement is listed in the report as a miss and does not
stop the run, and neither does a flagged kit cell, which is a finding. A
cell that is missing from either netlist, a missing file or a Liberty file
with no combinational cell stops it with exit 2. The run takes about 8 s.

The report, reports/qa_kit.md, gives the counts and one row a cell. It is a
generated file, and signoff's [[rebuilt]] holds it equal to the fresh one in
build/qa/. In its first run 58 cells passed and the two tie cells,
sg13g2_tiehi and sg13g2_tielo, were flagged. Each holds one inner node a
threshold from its rail through a diode-connected device, and that node
drives the gate of the device that it turns on and its own diode. tdrop
flags a weak level on any gate, because it does not tell a PMOS gate from an
NMOS gate, so the two cells are a listed miss (kit-miss-1 in tests/qa.test,
plan:miss:qa_kit_ties in signoff/pending). The six three-state cells pass with
Z off by design, and the CDL and SPICE forms agree on every node.

DC agreement
------------

qa/agreement.tcl proves tdrop's verdicts on the extracted netlist. For every
library cell, every input vector and both corners, each judged node is read
unloaded and then loaded in turn by the 10 nA test current, towards VSS and
then towards VDD, in one operating point each. The load fades out within
20 mV past the rail that it pulls towards, so that a floating node settles
at that rail instead of running away. A node is floating when it follows the
load to within 10% of VDD of both rails, degraded when the load pulls it more
than 10% of VDD from the rail it sits at unloaded, and full otherwise. A
strong tdrop level agrees with full, a weak one with degraded, and floating
with floating.

The cases of one cell at one corner run in one ngspice process. Its deck
holds one instance of the extracted cell, with the judged inner nets brought
out as ports, the supply and input sources, and two behavioural loads on
every port other than an input or a supply, one towards each rail. The
current of each load is scaled by the voltage of its own control source,
which is 0 V except in the case that loads that node in that direction. The
``.control`` section takes the cases one after another. For each it sets the
input sources to the case's vector and the case's control source to 1 V with
``alter``, runs ``op`` and keeps the node's level. The levels are echoed as
``level INDEX NET VALUE`` lines after the last operating point, because a
note that ngspice writes to stderr during a later operating point could
otherwise split a line of stdout. An operating point that fails leaves its
level empty, and the run stops on that line as on any garbled one. The start
state of crow8_tie is a ``.nodeset`` of the circuit, which ngspice applies
at the start of every operating point. Because the loads do not depend on
the cases, a deck of one case solves the same circuit as the deck of all of
them.

The deck sets reltol to 1e-5. A case on its own stops iterating as soon as
it converges, and at the default reltol of 1e-3 the levels of floating and
weakly held nodes of crow8_fa28_1 came out up to 0.31 mV from those of the
earlier deck. That deck placed every case as its own subcircuit instance in
a single operating point (336 instances for crow8_fa28_1), which iterated
until the last case had converged.

Node names are mapped from the schematic to the extracted netlist by one rule
(x1/n becomes x1_n, compared without case), and a judged node that the
extracted netlist does not hold stops the run with exit 2 before anything is
simulated, because ngspice would simulate a new node at about 0 V.
``make agreement`` runs every cell at both corners and writes reports/qa.md
with the table and the agreement count. A disagreement is listed in
signoff/pending as a miss and does not fail CI.

The times below are from ``make -j4 agreement`` on four cores, once on commit
7a2c9ff, with the single operating point, and once on the change that brought
the deck of one operating point per case, before it was committed. Each
cell and corner is one ngspice process on one core. crow8_tap, crow8_fill_1
and crow8_fill_2 have no judged node and take under 0.05 s. The whole run
took 17 s with one operating point per case. A second run of the same tree,
with other jobs on the machine's other cores, took up to a fifth longer
(16.7 s and 19.3 s for crow8_fa28_1).

.. list-table:: Time of the agreement run per cell and corner
   :header-rows: 1
   :widths: 22 22 28 28

   * - Cell
     - Corner
     - One operating point (s)
     - One per case (s)
   * - crow8_inv_1
     - typ_1p20V_25C
     - 0.50
     - 0.41
   * - crow8_inv_1
     - slow_1p08V_125C
     - 0.61
     - 0.38
   * - crow8_buf_1
     - typ_1p20V_25C
     - 0.74
     - 0.38
   * - crow8_buf_1
     - slow_1p08V_125C
     - 0.81
     - 0.45
   * - crow8_tie
     - typ_1p20V_25C
     - 0.57
     - 0.37
   * - crow8_tie
     - slow_1p08V_125C
     - 0.58
     - 0.35
   * - crow8_fa28_1
     - typ_1p20V_25C
     - 249.9
     - 13.8
   * - crow8_fa28_1
     - slow_1p08V_125C
     - 222.7
     - 16.7
   * - crow8_fatg_1
     - typ_1p20V_25C
     - 62.8
     - 2.60
   * - crow8_fatg_1
     - slow_1p08V_125C
     - 69.2
     - 1.62
   * - crow8_fa15_1
     - typ_1p20V_25C
     - 43.5
     - 1.73
   * - crow8_fa15_1
     - slow_1p08V_125C
     - 16.5
     - 1.44

Both runs gave every verdict and count alike, 448 of 448 node levels in
agreement. Of the 1344 printed levels 1342 are equal. The unloaded level of
sn in crow8_fa15_1 at typ_1p20V_25C, in the vectors !A&B&CI and A&!B&CI,
reads 1.04529 V where the single operating point gave 1.04528 V. That case
run alone with reltol 1e-9 and vntol 1e-12 settles at 1.0452933 V, so the
earlier figure was the one that its tolerance left short.

Tests of the netlist checks
---------------------------

tests/bodytie.test and tests/qa.test run the checks on netlists written in
tests/cases/bodytie/ and tests/cases/qa/: a strong, a weak, a floating and a
restored node, a transmission gate, a weak node that drives no gate, a cell
that holds state with and without its start, bulks on an inner node, on the
other rail and on a well tied to both rails, ties in either order, a tapless
cell with and without the tap's ties, the listed miss above, the agreement
reader's 10% line just inside and just past on both rails, the floating case,
a hierarchical and a misnamed node, and missing, garbled or cut-short inputs,
which fail with exit 2.

The agreement deck is tested on a written port list for its loads, the
lines of each case in ``.control``, the start state's ``.nodeset`` and its
refusals (a case that leaves out an input, an input level other than 0 or 1,
an unknown load direction, a node that is no output or inner net, a garbled
case and a net named like the control of a load), and a level that a failed
operating point left empty fails. agreement-run-1 runs crow8_buf_1 at
typ_1p20V_25C on its extracted netlist in build/extracted, once with every
case in one process and once with each case alone in its own, and holds
all 12 levels equal at five decimals. ``make test`` builds that netlist
first.

The cases of handed netlists cover each malformed port form (a direction
missing, a direction for a port that the ``.subckt`` line lacks, an output
marked as an input, a port given a direction twice in two cases, a signal
port marked inout, a cell with no output), a Liberty file that gives the
directions, disagrees with the PININFO, has a pin more or lacks the cell,
and a garbled and a missing Liberty file. A buffer written with lower-case
rails and ports and a mixed-case inner net gives the verdicts of the
upper-case one, and so does a tapless cell against the tap's upper-case
ties. A series resistor on an output and a kit resistor on an input keep
the output strong, a capacitor and a kit capacitor are counted and change
nothing, a ``.param`` line is passed over, and a diode after a continued
line, a call of another subcircuit, a voltage source, an ``.include`` and a
resistor between two ports stop the run with their line. An output that
meets the rails only across its stacks' inner nodes is refused when marked
as an input, and two inputs that meet across an inner node are a fight
there. A node held by an NMOS diode alone is weak low, and a
node that a PMOS and an NMOS drive at once is a fight, flagged on an output.
The cases probe-1 to probe-9 came from probing the reader with netlists that
a user might hand: a resistor load on an inner node, ties on an output and on
an inner node, a device across the rails, ``m=0``, inputs that meet through
two devices, a start on a cell with inputs, a PMOS against an NMOS diode, a
``PARAMS:`` list and a comment inside a continued line, and a second
definition of the cell.
The kit's cells are read from ``$PDK_ROOT`` at test time and never copied:
sg13g2_ebufn_2 from the CDL passes with Z off by design under the Liberty
file's condition or ``--three-state Z=TE_B``, and is flagged under
``Z=!TE_B``, sg13g2_a21oi_1, sg13g2_ebufn_2 and sg13g2_mux2_1 from the plain
SPICE netlist with ``--liberty`` give the verdicts of their CDL, and the
plain SPICE netlist without it stops the run.

tests/qa_cell.test runs ``make qa-cell``'s runner on crow8_inv_1, which
passes, on crow8_fa15_1, which is flagged for its weak nodes, and on a
missing GDS, a garbled netlist and a missing LEF, which are refused, and
holds the combined verdict to the worse of the two checks in both orders.
tests/qa_kit.test covers the combinational filter on Liberty cases in both
orders, a cell missing from one netlist, a disagreement between two forms
written as a miss, a missing kit folder and Liberty file, and the real kit's
sg13g2_inv_1 and sg13g2_ebufn_2.

Node levels
-----------

qa/levels.tcl judges every net of an extracted cell except the supplies and
the inputs, in every input state, at one corner. A node fed through a lone
pass device carries no DC load, so a plain operating point lets subthreshold
conduction lift it to within a few percent of its rail. The bench therefore
loads each node in turn with a test current towards its other rail and reads
the level that the node then holds.

.. list-table:: Figures of the node-level bench
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Test current
     - 10 nA, from the node to VSS for a node above VDD / 2 with no load,
       and from VDD into the node otherwise
   * - Weak
     - the loaded level lies more than 10% of VDD from the rail that the
       node is nearer with no load
   * - Netlist
     - build/extracted/CELL.spice, whose inner nets bear the schematic's
       names, with the inner nets brought out as ports of a probe copy
   * - Runs
     - two ngspice processes, with no load and then with the test current,
       each with one operating point for every case and with
       ``.option klu abstol=1e-12 vntol=1e-6 reltol=1e-5 itl1=1000``
   * - Level after an edge
     - for every weak node, one transient instance for each input that
       enters the node's state from its other level, with a 40 ps slew
       (20% to 80%), 3 fF on each output and the characteriser's options and
       10 ps time step; the node is read 2 ns after the input's 50% point
       and the edge that leaves it farthest from its rail is kept

The bench is called as follows::

   tclsh qa/levels.tcl --corner CORNER --cell CELL --kit KIT
       --netlist build/extracted/CELL.spice --folder DIR --out FILE

FILE holds one line for each state and node: the state, the node, its rail,
its level with no load and under the test current (V), its distance from the
rail as a share of VDD, and ``weak`` or ``strong``. A weak node's line adds
its level 2 ns after the edge (V) and that edge, such as ``A-fall``. An
operating point shows where a weak node creeps to over hundreds of
nanoseconds, and the transient level shows where it is when the next edge
may come. The bench exits 1 with
the reason when the cell has no description in char/cells.tcl, its ports
differ from the description, ngspice fails, or a level is missing, repeated
or not a number. ``make levels`` runs it at both corners on the cells of
LEVEL_CELLS in qa/qa.mk (crow8_fatg_1 and crow8_fa15_1 now) and prints, for each run, the
count of weak nodes and the node farthest from its rail.

The operating points of one cell at one corner run in two ngspice processes,
first with no load and then under the test current, because the rail that a
node is loaded away from follows from its level with no load. Each deck holds
one instance of the probe, the supply and input sources, and two current
sources of 0 A on every judged net, one from the net to VSS and one from VDD
into the net. The ``.control`` section takes the cases one after another. For
each it sets every input source to the case's state with ``alter`` and, under
load, the source of the case's node and direction to 10 nA, runs ``op`` and
keeps the level of every judged net. The levels are echoed as ``level INDEX
NET VALUE`` lines after the last operating point, for the same reason as in
the agreement run. An operating point that fails leaves its levels empty, and
the bench stops on that line as on any garbled one. A current source of 0 A
adds nothing to the circuit, so a deck of one case solves the same circuit as
the deck of all of them.

The decks set reltol to 1e-5 for the same reason as the agreement deck. At
the default of 1e-3 the distance of sn in !A&!B&CI of crow8_fa15_1 at
slow_1p08V_125C came out 0.266078, where the earlier deck gave 0.266077. That
deck placed every case as its own subcircuit instance in a single operating
point (56 instances for the loaded run of crow8_fatg_1), which iterated until
the last case had converged.

The transient still places one instance for each edge in a single run. The
instances share one time step, and a run of each edge alone takes steps of its
own. Run that way, 17 of the 21 levels after an edge of crow8_fa15_1 at
typ_1p20V_25C and 20 of 21 at slow_1p08V_125C moved by 10 uV to 60 uV, which
changes printed figures, and the 18 runs of a corner took about 10 s against
4 s to 5 s for the single one.

The times below are from qa/levels.tcl run directly with the options of
``make levels``, each cell and corner alone on one core, three times on commit
b9031ae (before) and three times on the change that brought the deck of one
operating point per case, before it was committed (after). The table gives
the median of the ngspice time of the two operating-point runs and of the
whole bench. Other jobs ran on the machine's other cores, and runs of the
same tree differed by up to a third with the single operating point and up to
a factor of two with one per case. The transient of crow8_fa15_1 is the same
deck in both and took 3.6 s to 7.5 s.

.. list-table:: Time of the node-level bench per cell and corner
   :header-rows: 1
   :widths: 18 20 16 16 15 15

   * - Cell
     - Corner
     - Operating points before (s)
     - Operating points after (s)
     - Bench before (s)
     - Bench after (s)
   * - crow8_fatg_1
     - typ_1p20V_25C
     - 23.3
     - 1.83
     - 23.3
     - 1.86
   * - crow8_fatg_1
     - slow_1p08V_125C
     - 18.9
     - 1.85
     - 18.9
     - 1.87
   * - crow8_fa15_1
     - typ_1p20V_25C
     - 13.4
     - 1.47
     - 19.6
     - 7.97
   * - crow8_fa15_1
     - slow_1p08V_125C
     - 4.89
     - 1.33
     - 10.4
     - 7.52

The four result files were equal in all 220 lines, and ``make levels``
printed the same four summary lines.

tests/levels.test covers the weak line just past 10% on either rail, the
choice of rail, the nets that are judged, the probe copy of the netlist and a
missing subcircuit, and garbled, short and repeated ngspice output. For the
level after an edge it covers the choice of the farthest edge on either rail
in both orders and on a tie, a weak node with no transient level, a garbled
transient line, and the waveform and reading time of the deck.

For the operating points it covers the deck's circuit with its current
sources at 0 A, the lines of each case in ``.control`` with and without a
load, the same circuit for a deck of one case and of all, and the deck's
refusals (a state that leaves out an input or sets another, an input level
other than 0 or 1, a node that is not judged, a rail other than high or low,
and a case or a state of the wrong form). It also covers a level that a
failed operating point left empty, the result line, the loaded cases built
from the levels with no load and a level missing from them, and a missing
netlist or one without the cell. levels-run-1 runs crow8_fa15_1 at
typ_1p20V_25C on its extracted netlist in build/extracted, once with both
decks whole and once with each case of three states alone in its own ngspice
process (!A&!B&!CI and !A&B&CI, each with a weak node, and A&B&CI), and holds
all 18 lines of those states equal. It fails when that netlist is missing.

Checks not built yet
--------------------

The dynamic checks qa/keeper.tcl and qa/chargeshare.tcl and the droop
agreement are not built yet. Each is listed in signoff/pending.
