Design review
=============

The table below keeps the findings DR1 to DR10 of *Design review of the
crow8 plan* and shows what covers each of them in the project. Every fix is
part of the plan in *crow8 architecture*. At this point the project builds the
template, crow8_inv_1, crow8_buf_1, crow8_tie, crow8_tap, crow8_fill_1,
crow8_fill_2, crow8_fa28_1, crow8_fatg_1 and crow8_fa15_1, their Liberty
files at both corners, the routed block adders4 with an adder of each of the
three full adders, the adder bench with reports/adders.md, the template
deck with its abutment array, and the netlist checks of the QA kit with
their agreement run, which read handed netlists in the kit's CDL and plain
SPICE forms as well as xschem's. The sign-off
run (``signoff run signoff/crow8.toml``) judges them with every check of a
cell library. A finding whose covering part does not exist yet is
marked not built yet, with the part that will cover it.

.. list-table:: Findings of the plan's design review
   :header-rows: 1
   :widths: 5 32 7 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The pSD band ends at the top edge of the cell and signoff checks each
       cell alone. A PMOS that fills the free height then has its gate too
       close to the pSD edge (pSD.i, pSD.c). The NMOS has less room than the
       free height once NW.d, Gat.c and half of Gat.b are kept. The tap's
       ptap pSD comes close to NMOS gates of the flipped row below (pSD.j).
     - high
     - Gate windows for both device types, with two fingers for wider
       devices, edge clearances on all four sides, and clearances for the
       tap's ptap pSD and ntap. The values are given in the Template chapter.
     - signoff's drc on each cell, and its abutment check on every pair and
       flip of the row cells. ``make template-deck`` runs the template deck's
       gate-window, edge-clearance and band rules on each cell, and its
       placement rules on the abutment array, where every ordered pair of row
       cells meets in N and FN and in a flipped row above.
   * - DR2
     - ``tapcell`` places the first inner tap one tap distance into each row
       and alternates rows, so a cell at the left edge of the core is out of
       reach of any tap and LU.b fails in the routed block. Flipped rows get
       no tap at all unless the tap's LEF allows SYMMETRY X.
     - high
     - crow8_tap is also the endcap at both ends of every row, and every
       cell's LEF has SYMMETRY X Y.
     - signoff's routed check on the block, whose DRC of the routed GDS
       with the kit's deck ran LU.a and LU.b with no error, and
       ``make template-deck``, which runs the template deck's placement and
       tap-reach rules on the routed GDS. The platform's tapcell.tcl places
       endcaps at both row ends, and every cell LEF carries SYMMETRY X Y.
       signoff's [[fault]] no_endcaps drops the endcaps from a copy, and the
       tap-reach rule then fails on the rebuilt block.
   * - DR3
     - In a plain DC sweep a node fed through a lone pass device carries no
       load, so subthreshold conduction brings it close to its rail. A fixed
       line then calls such a node full while tdrop.tcl calls it weak, as
       with the inverted sum of the 15T adder at the slow corner.
       crow8_dcarry_1 shows hysteresis in a plain sweep.
     - high
     - Each judged node is loaded in turn by a test current towards the
       opposite rail, which the QA kit chapter states. State-holding cells
       are swept after a transient sequence has set their state.
     - qa/levels.tcl loads each node of an extracted cell with the test
       current in every input state (QA kit chapter), with tests/levels.test
       on the weak line just past 10% on either rail. qa/agreement.tcl loads
       every node that tdrop.tcl judges towards both rails, in every vector
       of every built cell at both corners, and reports/qa.md gives the
       agreement count (``make agreement``), with tests/qa.test on the 10%
       line on both rails and on the floating case. crow8_tie is judged from
       its power-up state. crow8_xor2gdi_1 and crow8_dcarry_1 are not built
       yet.
   * - DR4
     - qa.tcl exited non-zero on any flagged node, although crow8_xor2gdi_1
       and crow8_fa15_1 have weak nodes by design and crow8_dcarry_1 and
       crow8_tie hold state in loops. The fault check for the cut carry gate
       then failed on the clean copy as well and could not count, and
       ``make qa`` stopped CI.
     - high
     - ``--node`` limits a verdict to one node. The library's verdicts are
       written to reports/qa_verdicts.csv, a generated file that signoff's
       [[rebuilt]] holds equal to a fresh run. tdrop.tcl judges
       state-holding cells over a sequence.
     - qa/qa.tcl with ``--node``, ``make qa`` and reports/qa_verdicts.csv
       under [[rebuilt]], and the [[fault]] fa15_tg_cut, which removes the
       PMOS of the carry gate and must make ``tclsh qa/qa.tcl --node CO``
       flag CO while the clean copy passes.
   * - DR5
     - The weak low of the 5T XOR stays above the 20% point for a long time
       at the typical corner, so neither the characteriser nor signoff's
       arcs can measure its fall slew.
     - high
     - crow8_xor2gdi_1 has its own Liberty file per corner, with slew
       thresholds that its swing crosses, tried first with
       ``signoff run --only models``. If signoff cannot measure the cell, a
       'tool:' row in the pending list names the project's own bench that
       stands in.
     - Not built yet: signoff's arcs on crow8_xor2gdi_1.
   * - DR6
     - After an input edge of crow8_fa15_1 with A = B = 0, the supply current
       decays over hundreds of nanoseconds towards a DC value far below it.
       Leakage and energy taken from a transient window therefore depend on
       the window by more than signoff's arcs allow.
     - high
     - Leakage is an operating point in every input state, and energy is
       taken over a stated window. Both are matched once against the decks
       that signoff writes.
     - signoff's arcs on every logic cell at both corners (leakage in three
       states and rise plus fall energy within a factor of 1.35). The
       definitions were matched against signoff's decks for crow8_inv_1, for
       the transmission-gate adder crow8_fatg_1 and for the GDI adder
       crow8_fa15_1, as the Characterisation chapter records.
       crow8_xor2gdi_1 does not exist yet.
   * - DR7
     - A pin that passes through a transmission gate or a GDI cell charges
       the output load. Its pin capacitance then depends on that load, and
       the internal energy left after the load's CV² is subtracted can turn
       negative.
     - medium
     - Pin capacitance has its own run at signoff's load. The load's energy
       is subtracted only where the supplies deliver it.
     - signoff's arcs (pin capacitance within a factor of 1.35), and
       ``make char-check``, which holds the pin capacitance of crow8_inv_1's
       A, and of the CI of crow8_fatg_1 and crow8_fa15_1 when !A&B, within a
       factor of 1.3 of a hand sum of gate, overlap, junction and wiring
       capacitance. The sum for CI follows the nets that an on channel ties
       to it (CO and sn in crow8_fatg_1, CO in crow8_fa15_1). The
       load's energy is taken off in the share that the supplies deliver,
       found from the table's own loads.
   * - DR8
     - The charge-sharing ratio overstates the real drop, because the
       evaluate NMOS cuts off near VDD - Vt and the rising input couples
       charge back. A limit found from a lowered start voltage is therefore
       too low, and a case just past it stays a miss.
     - medium
     - The limit is derived in ratio units from a capacitor swept on the
       shared node in the droop transient, with capacitances read with the
       shared node at 0 V.
     - Not built yet: the droop agreement run, and tests just below and just
       past the limit.
   * - DR9
     - The kit's platform tracks and the zero offset of the technology LEF
       miss the template grid. Every pin is then off the router's tracks, and
       a Metal2 wire from an off-track pin blocks two tracks.
     - medium
     - The block's platform has its own make_tracks.tcl on the template
       grid, with the core origin on the site grid.
     - The platform's own make_tracks.tcl, which refuses a core origin off
       the site grid, and the detailed router's violation count in
       reports/block.md (0 in the run that made it).
   * - DR10
     - The characterisation budget rests on the time step. A coarse step
       moves delays by about half of what signoff's arcs allow, and a fine
       step does not fit the CI budget.
     - medium
     - The characteriser uses a fixed maximum time step between the two,
       and one table point of each cell is compared with a run at 1 ps.
     - ``make char-check``, which compares one table point of each cell with
       a run at a 1 ps step (3% or 1 ps), tests/char.test, which reports a
       step above 10 ps, the ngspice time of each corner and of each cell by
       kind of run that ``make char`` prints, and the time of each step of
       ``make check`` (README, CI).

Cases from the second review
----------------------------

The cases below come from a second reading of the plan. Nothing was simulated
for them. Each rule is added to the description of the part it touches, and
each case stays on the pending list under its key until that part is built
and the rule is covered.

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 14 34 7 30 15

   * - Key
     - Failing case
     - Severity
     - Rule
     - State
   * - plan:review:dcarry_timing
     - crow8_dcarry_1 is modelled as combinational logic,
       CO = CLK & maj(A, B, CI). Once the node has discharged in evaluate
       (CLK = 1, A = B = 1, CI = 0, so CO = 1), a falling A makes the
       function and the Verilog model give CO = 0 while the circuit keeps
       CO = 1 until CLK falls. No timing check forbids that late fall, so it
       passes STA and gate-level simulation, and synthesis could map
       d & maj(a, b, c) onto the cell with data on CLK.
     - high
     - The Liberty file marks crow8_dcarry_1 dont_use. Falling A, B and CI
       carry a non-sequential setup check to CLK rising and a non-sequential
       hold check to CLK falling. The Verilog model holds CO high until CLK
       falls.
     - Not built yet, because crow8_dcarry_1 and the characteriser do not
       exist.
   * - plan:review:fa15_carry_chain
     - The carry of crow8_fa15_1 is CI or A passed through a transmission
       gate with no restoring stage. In the 4-bit ripple adder with A and B
       different in every bit, the carry-in driver drives four gates in
       series, and the Elmore delay to the last CO is at least four times
       that of one gate into the same load. Liberty gives each cell an ideal
       input ramp and a fixed CI capacitance, so STA charges the last load
       through one gate only and reports a quarter of the delay or less.
     - high
     - In a block, each CO reaches the next pass-gate input only through
       crow8_buf_1. CO's max_capacitance is the load at which pin
       capacitance is taken. The STA delay of one routed carry path is
       compared with ngspice.
     - Built for crow8_fatg_1 and crow8_fa15_1: in block/adders4.v each CO
       reaches the next CI, and the carry-out port, through crow8_buf_1, and
       CO's max_capacitance comes from the characteriser's through run (6 fF
       and 3 fF at both corners). flow/carry_path.tcl simulates the routed
       carry path of each adder in ngspice beside OpenSTA's delay for it.
       OpenSTA is the slower on every run, and the differences over 10%
       (crow8_fa15_1 at both corners and edges, crow8_fatg_1 on the rising
       carry-in) and the CO loads of crow8_fa15_1 above 3 fF are measured
       misses with rows in signoff/pending.
   * - plan:review:chargeshare_limit
     - The charge-sharing limit is fitted to the keeper and output inverter
       of crow8_dcarry_1 and then applied to users' cells. A user's domino
       cell with a weaker keeper and an output inverter skewed towards a
       strong PMOS can sit just below the limit and still lose its output.
     - high
     - The limit of each handed cell is derived by the same swept-capacitor
       run with that cell's own keeper and inverter. A domino cell of that
       kind is added to the droop agreement.
     - Not built yet, because crow8_dcarry_1 and the charge-sharing check do
       not exist.
   * - plan:review:min_delay_arcs
     - A multi-state arc that keeps only its slowest side state makes minimum
       delays, and so hold checks, optimistic. In crow8_fa15_1 the arc from A
       to CO rising runs through the XOR and its inverter when B = 1 and
       CI = 0, but through one transmission gate when B = 0 and CI = 1.
     - medium
     - The characteriser writes one timing arc per side state, each with its
       own ``when``, from the decks already planned, so STA has both the
       least and the greatest delay.
     - Built for crow8_fa28_1 and crow8_fatg_1: their 18 arcs each are per
       state, tests/char.test
       holds two states of unequal delay in both orders, a ``when`` naming
       a missing pin and a ``when`` whose state does not move the output,
       tests/sta.test shows OpenSTA's minimum and maximum paths through the
       cell taking the table entries of their states, and signoff's arcs
       check simulates each state. Built for crow8_fa15_1 as well. Not
       built yet for crow8_dcarry_1, which does not exist.

Cases from the review of the adder work
---------------------------------------

The cases below come from *Design review of the crow8 plan*, section Review
of the adder work. The reviewer's runs used a stand-in 15T adder at
schematic level, not the project's cells. Each case that is not met yet has
a row plan:review:KEY in signoff/pending.

.. list-table:: Cases from the review of the adder work
   :header-rows: 1
   :widths: 14 34 7 30 15

   * - Key
     - Failing case
     - Severity
     - Fix
     - State
   * - carry_in_path
     - A carry-in driven by crow8_tie leaves OpenSTA no path, so the
       block's carry delay and the comparison of the 15T carry chain with
       ngspice cannot be made.
     - high
     - Every adder's carry-in comes from a port through crow8_buf_1, and
       the tie drives a constant that no measured path uses.
     - Built for the three adders of block/adders4.v: reports/block.md gives
       the STA delay from each carry-in port to the last carry-out at the
       slow corner, and the ngspice delay of the routed carry path beside
       OpenSTA's for the same path.
   * - history_delay
     - The characteriser and signoff's arcs start each edge from an
       operating point, where the 15T's weak node X has crept to 0.14 V
       against 0.32 to 0.36 V in operation. CI rising to S with A = B = 0
       then reads 0.41 ns instead of 0.51 ns (typ) and 0.86 ns instead of
       1.03 ns (slow).
     - high
     - For a cell with weak nodes, each table point starts after its
       slowest preceding vector held for a stated time, and the greater
       delay is kept.
     - Built: char/cells.tcl gives crow8_fa15_1 ``history 2e-9``, and each
       of its tables keeps the greater of the operating-point start and the
       slowest preceding vector, screened at two grid corners; result.dict
       names the vector. tests/char.test covers the choice in both orders and
       missing and garbled logs. A history start gives about three quarters
       of the delay entries. signoff's arcs check, which tries its own
       histories after a miss, cannot reach 41 of them, and that stays open
       as a 'tool:' row with the 1 ps check of both starts standing in.
   * - fa15_settle
     - At the slow corner the run length (ramp end + 1.5 ns + 40 ps/fF)
       fails the characteriser's own 2% settling rule on 18 of 144 points of
       the stand-in 15T, all at 60 fF.
     - medium
     - crow8_fa15_1 gets its own ``settle``, counted in the budget.
     - Built: ``settle {3.0e-9 62e3}`` from the extracted cell at
       slow_1p08V_125C, whose S needed up to 6.50 ns at 60 fF, and every run
       checks its end against the 2% rule at both corners in CI. The
       Characterisation chapter gives the cell's ngspice time.
   * - weak_node_table
     - A degraded-node table taken at an operating point straddles the 10%
       line, because weak nodes creep towards their rail there.
     - medium
     - Levels under the 10 nA test current, with the transient level 2 ns
       after the edge beside them.
     - Built: qa/levels.tcl gives levels under the test current and, for a
       weak node, its level 2 ns after the input edge that leaves it farthest
       from its rail. doc/cells.rst has the table of crow8_fa15_1 (X and sn,
       seven node states, 0.29 to 0.36 V from their rail under the test
       current and up to 0.48 V after the edge), and no node of crow8_fatg_1
       is weak.
   * - input_energy
     - Measured on its own supply, the 15T draws its charge through its
       inputs, so its power and PDP look better than they are.
     - medium
     - Each row's input buffers sit on that row's measured supply, for kit
       rows too.
     - Built: benches/adders.sp gives each row its own supply with its
       crow8_buf_1 drivers on it, the kit's rows too, and reports/adders.md
       says so. In the ``make adders`` run of 2026-12-20 at typ_1p20V_25C,
       crow8_fa15_1 draws 22.09 uW with its drivers against 19.66 uW for
       crow8_fa28_1.

Cases from the review of the QA kit work
----------------------------------------

The cases below come from *Design review of the crow8 plan*, section Review
of the QA kit work, whose reviewer ran KLayout and ngspice on the built cells
and block.

.. list-table:: Cases from the review of the QA kit work
   :header-rows: 1
   :widths: 14 34 7 30 15

   * - Key
     - Failing case
     - Severity
     - Fix
     - State
   * - deck_on_single_cells
     - The tap-reach rule flags every tapless cell checked alone, and the
       runner refused a filler with no Activ, so the deck could not pass on
       every cell, and the faults check stopped on the clean copy.
     - high
     - Tap reach is left out of the cell and array modes and said so in the
       summary line. Missing Activ is refused only in the modes that judge
       tap reach.
     - Built: template-deck-cell-1 and template-deck-library-2 in
       tests/template_deck.test, and the faults nwell_edge_shifted and
       pin_off_track, which signoff's faults check runs on a clean and a
       patched copy.
   * - missing_node
     - ngspice makes a new node for a name that the extracted netlist lacks
       and reads it at about 0 V, so a schematic name against an extracted
       one turns strong-low verdicts into false agreements.
     - high
     - One naming rule (x1/n becomes x1_n, without case), and a judged node
       that the extracted netlist lacks stops the run with exit 2 before any
       simulation.
     - Built: agreement-4, agreement-5 and agreement-6 in tests/qa.test.
   * - merged_bands
     - In a routed block the NWell and pSD bands of neighbouring rows merge
       across the shared VDD rail, so per-cell edge rules on the block fail
       a clean block or miss a shifted edge.
     - medium
     - Cells are judged alone. The array and the block are judged for
       placement and junctions.
     - Built: the deck's cell, array and block modes, template-deck-array-7,
       and ``make template-deck`` on the routed block.
   * - bodytie_by_name
     - A tapless cell's schematic names its bulk VDD, and LVS gives an
       untied well the schematic's body net, so the body-tie check passes a
       PMOS in an NWell island that no tap reaches.
     - medium
     - None. The check keeps the form that the plan states, and the island
       is left to the tap-reach rule and LU.a.
     - Listed miss: bodytie-miss-1 in tests/bodytie.test and
       plan:miss:bodytie_island in signoff/pending.
   * - pin_layer
     - Magic writes no Metal1 pin shapes (8/2) for point labels, so pins
       taken from 8/2 are absent in every crow8 GDS.
     - medium
     - A pin is the merged Metal1 (8/0) polygon that a Metal1 text (8/25)
       touches.
     - Built: template-deck-cell-7b on crow8_buf_1 and template-deck-cell-15.

Cases from the review of the domino and XOR work
------------------------------------------------

The cases below come from *Design review of the crow8 plan*, section Review
of the domino and XOR work, whose reviewer used a stand-in 5T XOR and a
stand-in footed domino gate. None of the parts exists yet, so each case
stands in signoff/pending as plan:review:KEY.

.. list-table:: Cases from the review of the domino and XOR work
   :header-rows: 1
   :widths: 14 34 7 30 15

   * - Key
     - Failing case
     - Severity
     - Fix
     - State
   * - nonseq_pairing
     - With combinational CLK to CO arcs and fall-only non-sequential
       constraints, OpenSTA compares a chained CI's fall, launched by the CLK
       fall, with the CLK rise of the same cycle, fails setup on every input
       of a four-cell chain and lists no carry path.
     - high
     - A ``rising_edge`` arc for evaluate, a ``clear`` arc for precharge,
       ``setup_rising`` and ``hold_falling`` with fall_constraint only, and
       input delays on the CLK fall.
     - Not built yet: crow8_dcarry_1 and the domino adder.
   * - nonseq_unsimulated
     - signoff's arcs check simulates no race in CLK & maj for
       ``setup_rising``, and its liberty check passes a constraint off by a
       factor of 2.
     - medium
     - The project's own ngspice run at one table point per corner.
     - Not built yet: crow8_dcarry_1.
   * - xor_unsettled
     - The stand-in XOR's weak low ends the adder bench's vector at 0.42 to
       0.44 V, so a row judged against 10% of VDD fails at every corner by
       design.
     - medium
     - The XOR row is judged against the highest 0 and lowest 1 of its
       stated levels at each corner.
     - Not built yet: crow8_xor2gdi_1.

Cases from the check of the adder results
-----------------------------------------

The cases below come from *Design review of the crow8 plan*, section Check of
the adder results, whose reader ran ngspice on the extracted cells and read
signoff's source. fa15_shoulder stands in signoff/pending as
plan:review:fa15_shoulder with what was measured.

.. list-table:: Cases from the check of the adder results
   :header-rows: 1
   :widths: 14 34 7 30 15

   * - Key
     - Failing case
     - Severity
     - Fix
     - State
   * - fa15_shoulder
     - crow8_fa15_1 A to CO rising with !B&CI at slow_1p08V_125C takes
       74.3 ps from an operating point and 257.3 ps after the slowest vector
       held 2 ns, because CO flattens at 0.52 to 0.55 V across a 0.54 V
       threshold. The same devices leave S at 0.59 V 2 ns after CI rises.
       signoff re-simulates from the operating point of the path's first
       vector with each vector held one step, not from saved end states.
     - high
     - MPx and MPp widened until no output has a shoulder within 10% of
       VDD of the 50% line, and the arcs row restated or removed.
     - Not met (RUN10). No variant of ``make fa15-sizing`` removes the
       shoulder, so the cell keeps its 14 sites. The arcs rows in
       signoff/pending now name each missed arc with its starts, and the
       settled row its level.
   * - carry_cap_share
     - The carry-path rows say that most of the miss is CI's Liberty
       capacitance, where an OpenSTA model gives about 60% of the rising
       miss, and the CO load that CI drives through the gate and the CO
       slew are left out.
     - medium
     - The rows state the measured share and the slew, measured again after
       the resize.
     - Built, on the cell as drawn (RUN11). flow/carry_share.tcl times
       the span again in OpenSTA, and reports/block.md gives the shares.

Cases from the handed netlists
------------------------------

The cases below come from *Design review of the crow8 plan*, section Handed
netlists. The netlist checks were run as a user handed cells would run them,
on small cells with ngspice truth, on the kit's combinational cells from its
CDL and plain SPICE, and with malformed inputs. The reader's rules are in the
QA kit chapter, section Reading a netlist.

.. list-table:: Cases from the handed netlists
   :header-rows: 1
   :widths: 14 34 7 30 15

   * - Key
     - Failing case
     - Severity
     - Fix
     - State
   * - port_direction
     - A PININFO that marks the output Y as an input judges no node and
       exits 0, one that marks it inout reports Y as driving no gate and
       exits 0, and an entry for a port that the ``.subckt`` line lacks is
       accepted.
     - high
     - Every port needs exactly one direction and every direction a port.
       A port that the cell drives but that is marked as an input, a signal
       port marked inout and a cell with inputs and no output stop the run
       with exit 2.
     - Built: ports-1 to ports-11 with ports-3b and ports-3c in
       tests/qa.test, and bodytie-command-6 in tests/bodytie.test.
   * - name_case
     - Supplies spelled vdd and vss flag every bulk and the output as
       floating, and a net spelled a beside the port A is a separate
       floating node.
     - high
     - Names are compared without case and printed with the spelling of
       their first use.
     - Built: case-1 to case-3 in tests/qa.test, bodytie-case-1 and
       bodytie-case-2 in tests/bodytie.test, and template-deck-cell-20 for
       the deck's reading of the schematic's ports.
   * - skipped_elements
     - R and D lines, and every line that is not X or M, were skipped
       without a word, so an inverter with a series resistor to Y had Y
       flagged floating and the kit's antenna cell passed with no node.
     - high
     - Resistors are wires, capacitors are counted and left out, and any
       other element or dot command stops the run with its line number.
     - Built: elements-1 to elements-8 in tests/qa.test, bodytie-read-2,
       bodytie-read-6 and bodytie-read-7 in tests/bodytie.test. The kit's
       sg13g2_antennanp, which has no output, is refused for its diodes.
   * - three_state
     - The kit's ebufn_2, ebufn_4, ebufn_8, einvn_2, einvn_4 and einvn_8 were
       flagged with Z floating, although Z is off by design when TE_B = 1.
     - medium
     - An output with a three-state condition from the Liberty file or
       ``--three-state`` is off by design where it floats exactly under that
       condition.
     - Built: kit-1 to kit-3 in tests/qa.test on sg13g2_ebufn_2, and all six
       cells in reports/qa_kit.md.
   * - plain_spice
     - The kit's plain SPICE netlist has no PININFO, and every cell exited 2.
     - medium
     - ``--liberty FILE`` gives the port directions.
     - Built: kit-4 and kit-5 in tests/qa.test, and ``make qa-kit``, which
       reads every combinational cell both ways and compares the verdicts.
   * - domino_loop
     - A footed domino gate with a keeper is flagged undecided on its
       dynamic node and output in every evaluate vector, because each vector
       starts the keeper loop from undecided.
     - medium
     - A precharged node is judged from the precharge phase into each
       evaluate vector.
     - Not built yet: it belongs to the dynamic checks with crow8_dcarry_1,
       and stands in signoff/pending as plan:review:domino_loop.

Findings of the project's own runs
----------------------------------

.. list-table:: Findings of the project's runs
   :header-rows: 1
   :widths: 14 34 7 30 15

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RUN1
     - The plan drew crow8_tap with no pSD band. The bands of its neighbours
       then end 0.18 um inside the tap, and where the flipped row above holds
       a tap one site to the left or right, the two bands meet corner to
       corner at the shared rail 0.12 um apart, below pSD.b (0.31 um).
       signoff's abutment check of the first run found it.
     - high
     - crow8_tap carries the pSD band too, with an opening around its ntap
       that keeps pSD.d1 (0.03 um) and 0.31 um of band around it. The
       Template chapter gives the numbers.
     - signoff's abutment check on every pair and flip of the row cells.
   * - RUN2
     - signoff's specification rows on a cell's height read the bounding box
       of every drawn layer, 3.81 um for each row cell, because the rails are
       centred on the row edges and the NWell band runs 0.31 um past the top
       edge. The spec check would read a row's area and width from the same
       box. The outline, which only signoff's lvs area figure and lef check
       use, is 3.36 um.
     - medium
     - None in the design, which keeps the template. The rows stay open in
       signoff/pending with a reason that begins 'tool:'.
     - flow/lef.tcl, which refuses a SIZE height other than the row height
       (tests/lef.test), and signoff's lef check, which holds that SIZE equal
       to the layout's outline.
   * - RUN3
     - The block's power grid places a rail via on the Metal1 rail wherever a
       strap crosses it, and pdngen points the via's long Metal2 overhang
       across the rail, 0.145 um into the row. crow8_fa28_1 drew its own
       Metal2 0.31 um from its top and bottom edges, and signoff's routed
       check of the first adders4 run failed M2.b at 0.165 um, with 0
       violations from the router.
     - high
     - Metal2 inside a cell keeps 0.36 um from the cell's top and bottom
       edges (Template chapter). crow8_fa28_1's Metal2 ends with pads
       widened along the row at 0.36 um from the edges.
     - signoff's routed check on the block.
   * - RUN4
     - The hand sum of a pin's capacitance took in every net that moves with
       the pin by more than half of VDD. In crow8_fa15_1, sn moves with CI
       because CI drives the gates of the GDI pair that feeds it, and the sum
       of CI when !A&B came to 11.74 fF against 7.44 fF characterised, a
       ratio of 0.63.
     - medium
     - The sum takes only nets that an on channel ties to the pin. CI's sum
       is then 6.72 fF, a ratio of 1.11, and the other sums are unchanged.
     - ``make char-check`` and the tests char-hand-4 and char-hand-5.
   * - RUN5
     - The CO of crow8_fa15_1 passes CI, whose fall capacitance is
       7.44 fF with CO unloaded and grows by about 1 fF for each fF on CO, so
       the through run limits CO to 3 fF. One crow8_buf_1 input is 2.94 fF,
       and in the routed block each CO carries 3.2 to 3.7 fF.
     - medium
     - None yet. The loads are reported in reports/block.md and stand in
       signoff/pending as a measured miss. A carry buffer with a smaller
       input, or a faster variant of the cell, would remove it.
     - flow/block_report.tcl, which reads each CO's load and limit.
   * - RUN6
     - The S arc of crow8_fa15_1 after its slowest preceding vector takes
       about 2 ns at slow_1p08V_125C, so the path from fa15_b[0] to
       fa15_sum[3] missed the block's period of 3 ns by 0.95 ns.
     - low
     - The block's virtual clock is 4.5 ns.
     - the worst setup slack in reports/block.md.
   * - RUN7
     - In the adder bench at slow_1p08V_125C, the S of crow8_fa15_1 rises
       from 000 to 001, CI rising from the operating point at A = B = CI = 0,
       with a 50% delay of 1715 ps into two crow8_inv_1, and ends the 2 ns
       vector at 0.590 V.
     - medium
     - None. The specification row adders_fa15_1_settled is missed and
       stands in signoff/pending. MPx and MPp in two fingers would settle S
       but take 17 sites, the width of crow8_fatg_1 (RUN10).
     - signoff's spec check on the adder bench, and reports/adders.md.
   * - RUN8
     - The first run of the template deck's cell rules flagged pin_off_track
       on A, CI and CO of crow8_fatg_1. Their landings were centred at
       x = 3.36, 5.76 and 4.32 um, on site edges between the access points
       (0.24 + 0.48 i), and the router reached them only through their
       Metal2 ports. The generator's comment gave the track pitch in y as
       0.84 um, twice the template's.
     - high
     - A lands below its strap at (2.16, 1.26), CO at (4.08, 2.52) and CI at
       (6.00, 2.52). CI needed 0.24 um more before the last column of the
       multiplexer, so the cell is 17 sites wide (27.42 um²) instead of 16.
     - the template deck's pin_off_track rule in ``make template-deck``, and
       the fault pin_off_track.
   * - RUN9
     - Netlists written to probe the reader gave a silent pass or a wrong
       verdict: a resistor from VDD to an inner node took the node's name
       away, a ptap1 on an output and an ntap1 on an inner node were never
       seen by the levels, a device from VDD to VSS showed on no node, a
       device with ``m=0`` was judged, two inputs that met through two
       devices made a fight that was only reported, a start on a latch with
       inputs judged the power-up state alone, a PMOS against an NMOS diode
       did not settle, and a ``PARAMS:`` list, a comment inside a continued
       line and a second definition of the cell were misread. A tapless
       cell's signal net named well, carrying a PMOS bulk, was tied through
       the tap's net of that name.
     - high
     - Each of these now stops the run with exit 2, or is flagged (the fight
       wherever it is, the diode's fight), or is read as ngspice reads it.
     - probe-1 to probe-9 in tests/qa.test and bodytie-case-3 in
       tests/bodytie.test.
   * - RUN10
     - ``make fa15-sizing`` ran ten variants of crow8_fa15_1 on its
       extracted netlist at both corners, every edge from its operating
       point and after every other vector held 2 ns and held signoff's step.
       Every variant that keeps 15 devices has 22 to 43 edges with a
       shoulder inside 40% to 60% of VDD, all on CO rising from A when
       !B&CI, where CO follows A through MNc2 alone up to a threshold below
       VDD (0.48 to 0.64 V at slow_1p08V_125C). MPx and MPp in two fingers
       settle S at slow (least end share 0.586 drawn, 0.958 at 1.96 um) but
       take 17 sites, the width of crow8_fatg_1.
     - high
     - None in the drawn cell, which keeps 14 sites and the paper's
       15 devices. The shoulder, the settled row and the eight arcs stand
       in signoff/pending with their measured starts. Driving CO from the
       rails when X = 0 (17 devices) removes the shoulder at slow, which the
       full-swing variant can start from.
     - reports/fa15_sizing.md from ``make fa15-sizing``, tests/shoulder.test
       for the reader, and signoff's arcs and spec checks.
   * - RUN11
     - In the routed block, OpenSTA gives each CO of crow8_fatg_1 and
       crow8_fa15_1 the greatest slew of the arcs into it, those from A and
       B too, which the case analysis holds constant. At slow_1p08V_125C the
       CO slews of fa15 on both edges and of fatg rising are 233 to 252 ps,
       against 82 to 168 ps from the CI arc alone, and the buffer after each
       CO is timed with the larger slew.
       On the rising fa15 carry, CI's Liberty capacitance (14.39 fF against
       10.44 fF in the path's state, CO's load included) explains 32% of
       the difference from ngspice and CO's slew 58%. On the falling fa15
       carry and on fatg, CI's capacitance in the state is larger than the
       Liberty figure, so it widens the difference instead.
     - medium
     - None in the cells yet. The carry-path rows in signoff/pending state
       the measured shares.
     - flow/carry_share.tcl in ``make block-report``, reports/block.md
       section Parts of the transmission-gate carry misses, and
       tests/carry_share.test.
   * - RUN12
     - On ss transistors at 1.08 V, CI to S of crow8_fa15_1 takes 24.8 ns
       at -40 C against 1.79 ns in its slow table; its adder fails at
       capture.
     - high
     - None within 15 devices.
     - Bench fa15_cold.
