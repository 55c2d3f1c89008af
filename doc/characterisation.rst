Characterisation
================

The characteriser under char/ measures every logic cell of the library with
ngspice at each corner and writes one result file per cell and corner. The
Liberty writer (char/liberty.tcl) turns these files into lib/crow8_CORNER.lib.
The netlist is the one that ``signoff extract signoff/crow8.toml CELL`` writes
to build/extracted/CELL.spice, which is the netlist that signoff simulates.
crow8_tap and the fillers have no logic and are not characterised.

Each cell is described once in char/cells.tcl by its pins and the Liberty
function of each output. The arcs, side states, runs and decks follow from
the functions. Every run is one ngspice process on one thread in its own
folder, build/char/CORNER/CELL/RUN/, which holds the deck, its .spiceinit,
the ngspice log and the parsed result.dict.

Make targets
------------

char/char.mk is included by the Makefile. It uses the Makefile's CELLS,
TCLSH and KIT.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Target
     - What it does
   * - ``char``
     - both corners: the holds of the cells with history first, then every
       run with the dearest cells first (char/char.mk, CHAR_ORDER), closing
       with each corner's runs and ngspice time, and each cell's ngspice time
       by kind of run (table, holds, screen, history, pin capacitance,
       leakage). Energy is measured in the table runs and has none of its own.
   * - ``char-typ_1p20V_25C``, ``char-slow_1p08V_125C``
     - one corner, closing with the same lines for that corner
   * - ``char-check``
     - the 1 ps comparison of each cell and the hand sums of three pin
       capacitances, described under Checks
   * - build/extracted/CELL.spice
     - ``signoff extract`` from the cell's GDS and schematic netlist, which
       ``make views`` builds
   * - build/char/CORNER/CELL/RUN/result.dict
     - one ngspice run
   * - build/char/CORNER/CELL.dict
     - the result file of one cell, collected from its runs

The runs of a cell are listed in build/char/plan/CELL.mk, which char/char.tcl
writes from the cell's description, table runs first, so ``make -j N char``
shares the cores among all runs of both corners. The holds run in a make of
their own before the other runs, because a run that waits for a hold would
let make start later runs ahead of it.

Corners and models
------------------

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 38

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Model sections
   * - typ_1p20V_25C
     - tt
     - 1.2
     - 25
     - mos_tt (lv and hv), dio_tt, res_typ, cap_typ, hbt_typ
   * - slow_1p08V_125C
     - ss
     - 1.08
     - 125
     - mos_ss (lv and hv), dio_ss, res_typ, cap_typ, hbt_typ

The corners are meant to cover supplies from 1.08 to 1.32 V and temperatures
from -40 to 125 C, whose cold end the planned fast_1p32V_m40C reaches.
crow8_fa15_1 fails inside that range: on slow transistors at 1.08 V its sum
arcs in the bench fa15_cold take 2.3 to 2.8 times signoff's bar on their
slow_1p08V_125C table entries at 25 C and 6.9 to 13.1 times at -40 C, and
its adder gives wrong sums at the block's capture at both temperatures
(Cells chapter, crow8_fa15_1, section Slow transistors below 125 C), which
signoff/pending lists until a repair lands.

Every deck loads the kit's corner libraries with ``.lib`` in the order above,
includes sg13g2_bondpad.lib and sets ``.option seed=1``, ``.temp`` and
``.param vdd``. Its .spiceinit sets ``num_threads=1``, ``ng_nomodcheck``,
``norefvalue`` and ``numdgt=10`` and loads the kit's OSDI models (mosvar,
psp103, psp103_nqs and r3_cmc). ngspice runs with HOME set to the run folder,
so no other init file is read. Any other corner name, and any kit folder that
is not named ihp-sg13g2, is refused.

Table grid and waveform
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - index_1, input slew (ns)
     - 0.01, 0.04, 0.15, 0.5, 1.5
   * - index_2, output load (pF)
     - 0.0005, 0.003, 0.01, 0.025, 0.06
   * - Delay
     - 50% of the input to 50% of the output
   * - Slew
     - 20% to 80% of VDD, rising and falling alike
   * - Input waveform
     - a straight ramp from rail to rail whose full time is the slew divided
       by 0.6, starting at 100 ps
   * - Run length
     - the end of the ramp plus 1.5 ns plus 40 ps per fF of load
   * - Maximum time step
     - 10 ps
   * - Transient options
     - ``noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15``,
       abstol VDD times 1 nA

The slews run from a sharp edge to the slowest edge that a 1x cell meets at a
long net, and the loads from a single gate input to about fifteen inputs with
wiring. Both axes are close to geometric, so delay and slew change by similar
steps between points. The thresholds and the ramp are those of the Liberty
file, which are also signoff's default waveform. Crossings are measured with
ngspice's ``meas`` on the last crossing in the expected direction, so a glitch
before the edge does not count. Each run checks that the output ends within
2% of its rail, or the run fails as too short.

Arcs and side states
--------------------

The other inputs of an arc take every side state in which an edge of the
related input moves the output, and each such state is one run holding both
input edges over all 25 grid points. Where an output has more than one such
state for an input, each state becomes a timing arc of its own, with the
state as its ``when`` in Liberty syntax (``!B&CI``) and the sense of that
state, so STA has the least delay as well as the greatest and hold checks
are not optimistic. Where there is one state, the arc has no ``when``. A full
adder therefore has 18 arc runs and 18 timing arcs: four states for each sum
arc and two for each carry arc. The sum from A of crow8_fa28_1 is
positive_unate when B = CI and negative_unate otherwise.

A cell can list its arcs in char/cells.tcl instead, each with its own
``when``, and then only the states that the ``when`` allows are used. Such an
arc keeps, at each grid point, the slowest delay among its states and the
edges that give that output edge, and the slew and the energy at that point
come from the same state. Where delays are equal the first state is kept. A
described arc may also name the input edges it measures (``edges rise``), for
cells such as domino logic whose inputs are monotonic. A ``when`` that names
a pin the cell lacks, or its own related pin, or whose states never let the
related input move the output, is refused. A cell that needs a longer run
gives ``settle`` as a base time and a time per farad.

Preceding vectors
-----------------

A cell with weak inner nodes remembers the vector before an edge. In
crow8_fa15_1 a PMOS passes the low of X (A^B) when A = B = 0, and sn (!S) is
passed by a lone NMOS or PMOS, so these nodes creep towards their levels for
many nanoseconds. At an operating point they have arrived, while an edge that
comes soon after another vector finds them elsewhere and can be much slower.
Such a cell gives ``history`` in char/cells.tcl, the hold time of the
preceding vector in seconds (2e-9 for crow8_fa15_1). A hold time that is not
a number above 0 s is refused when the cell is planned or run. A cell without
``history`` writes exactly the decks and results described above.

Every arc run of such a cell runs three decks, each in its own folder, and
the cell has one more run a corner, its holds, which the arc runs start from.

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - Start
     - Deck
     - Points
   * - operating point
     - RUN/deck.sp
     - all 25 grid points of each edge, as for a cell without history
   * - holds
     - holds/deck.sp
     - every hold that a screening point starts from, once for the cell
   * - screening
     - RUN/screen/deck.sp
     - every preceding vector of each edge at two corners of the grid, the
       smallest slew (0.01 ns) into the largest load (60 fF) and the largest
       slew (1.5 ns) into the smallest load (0.5 fF)
   * - history
     - RUN/history/deck.sp
     - every vector that was the slowest at one or both screening points,
       at the other 23 grid points

The preceding vectors of an edge are all input vectors other than the
pre-edge vector, which is seven for three inputs. A point after a preceding
vector starts its transient at that vector, so the operating point is taken
there. At 100 ps every input that differs steps to the pre-edge vector with a
50 ps slew. The pre-edge vector is then held for the hold time plus the
cell's settling time per farad of the table load, and the related input
makes the table's edge as in the operating-point deck. The load term lets an
output that the preceding vector moved reach its rail before the edge even
at 60 fF, where a hold of 2 ns alone left S of the stand-in still switching.
Every measure of such a point waits for the edge (``td=``), so the preceding
vector's own transitions are not counted, and the supply and input charges
are integrated from the start of the edge. When the edge starts, the output
must be within 10% of VDD of its pre-edge rail, the limit of the leakage run,
or the run fails. The 2% limit of the run's end is not used there, because a
weak node that has not yet crept to its level holds the output a few per cent
off its rail (S of the stand-in by up to 2.4% at slow_1p08V_125C).

For each edge, the screening deck picks at each of the two screening points
the preceding vector with the greatest delay, the lower index on a tie. Every
vector so picked is run at the remaining grid points, and the screening
points are reused. Each delay entry of the table is then the greatest of the
operating-point start and the history starts at that grid point. The slew
entry is the greatest slew at that point, taken on its own and not from the
start that gave the delay. Both starts occur in operation, and a greater
slew only lengthens the delay of the next stage, so the table stays on the
safe side. Energy, pin capacitance and leakage come from their
operating-point runs, because a weak node that is still creeping draws a
current that would make the energy depend on the hold time.

The run's result.dict holds the kept table under ``points`` as for any arc
run, so ``char collect`` and the Liberty writer are unchanged. It also holds
the following keys.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Key
     - Value
   * - hold
     - the cell's hold time in seconds
   * - preceding
     - for each edge, the chosen preceding ``vectors`` (indices with the
       first input most significant) and their ``when`` in Liberty syntax
   * - times
     - the ngspice seconds of the operating-point, screening and history
       decks. ``seconds`` is their sum.
   * - operating, screen, history
     - the points of the three decks. History and screening points carry
       their ``vector`` and ``vstart``, the output when the edge starts.
   * - delay_start, slew_start
     - in each point of ``points``, ``operating`` or ``history``, with
       ``delay_vector`` and ``slew_vector`` naming the vector where a
       history start gave the entry

Shared holds
~~~~~~~~~~~~

The part of a point before its edge, the preceding vector and the hold, does
not depend on the slew, and at the smallest load it does not depend on the
related input or the output either. Each hold is therefore simulated once
and every edge that follows it starts from the state that it left.

A hold is a transient from time 0 to the edge's start. At its end ngspice
prints the level of every state node of the cell, which are its outputs and
every inner net of the extracted netlist (for crow8_fa15_1 S, CO, x, xn, sn
and bn). An edge that follows it is a transient of its own, counted from the
edge's start. Each state node carries a behavioural clamp of 1 kS to a source
at the saved level, switched on only at time 0, so the operating point of the
edge's transient puts every state node at its held level, and the clamp
carries no current once the transient has begun. The model's own inner nodes
take their operating point from the clamped nets. The edge's crossings,
start and stop are printed on the clock of a point run whole, and the point's
time step is the larger of its own and its hold's.

``char holds`` runs, in one deck a corner, every hold that a screening point
starts from: each preceding vector before each pre-edge vector at the
smallest load (56 for crow8_fa15_1), and at the largest load for each output
that a run loads (56 for S and 42 for CO), 154 in all. The screening decks of
the 18 arc runs, which held 504 times before, then only make their edges,
and each history deck starts from the same holds at the smallest and the
largest load and holds once for each of the three other loads.

An edge from a shared hold is not the same simulation as the point run whole.
The edge's transient starts with a first-order step from an operating point,
where the run whole continues through the edge's breakpoint, and the model's
inner nodes start from their operating point. char/setup.tcl states the
tolerance between the two, 0.5 ps in delay and slew, 0.1% in supply and
input charge and 1 mV in the output's level at the edge's start and at the
end. tests/held.test holds the five slews of one load of crow8_fa15_1 to it
(A rising when !B&CI after A&B&CI held 2 ns, 0.5 fF, typ_1p20V_25C), and
requires the operating-point start of the same points to differ from the
runs whole by more than ten times the delay tolerance, so that a hold that
did not reach the clamps would show.

Over every screening and history point of crow8_fa15_1 at both corners, the
shared holds moved a point after the same preceding vector by at most
0.29 ps in delay (0.28%, A-CO_B0_CI1 with A rising at typ_1p20V_25C),
0.21 ps in slew, 0.07% in input charge, 0.03% in supply charge and 10 uV in
level. The largest moves are on edges of CO from A, where CO passes the 50%
line slowly. Where two preceding vectors gave delays within such a margin,
the choice between them moved too, most often to the lower index where the
holds of several vectors end in the same state to the last printed digit.
The Liberty tables of crow8_fa15_1 moved by at most 0.21 ps, and those of
every other cell not at all. These figures compare the runs of commit 7a2c9ff
(build/char of make char) with a make char of the change that brought the
shared holds, both on the same extracted netlists.

The screening and history logs are read like the operating-point log. A
missing or garbled point, a point given twice, an output off its level when
the edge starts or off its rail at the end, and a time step above 10 ps all
fail the run. ``make char-check`` repeats both starts at 1 ps for a cell with
history and compares the table with the greater of each figure.

Choice of the screening rule
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rule was chosen from a run of every preceding vector at every grid point
of every arc run of the schematic stand-in of crow8_fa15_1 (0.74 um NMOS and
1.12 um PMOS throughout, not the extracted cell) at both corners. That is 36
pairs of run and edge with seven vectors and 25 points each, or 6300 history
points per corner, run with ``settle {2.2e-9 60e3}``, the cell's value at the
time. On most pairs one vector is the slowest at every point, or the vectors
lie within 1 ps of each other. On A-CO_B0_CI1 with A rising, A&B&!CI is the slowest at the smaller
loads and A&B&CI at the larger ones at both corners, so no single vector
comes within 39.7 ps (typ_1p20V_25C) and 53.0 ps (slow_1p08V_125C) of the
slowest at every point. At slow_1p08V_125C, CI-S_A0_B0 with CI falling has
!A&B&CI or !A&!B&!CI slowest at most points of the two smallest slews and
A&B&CI at the larger ones, and no single vector comes within 13.8 ps there.
At slow_1p08V_125C, 95 of the 7200 points of this run ended between 2% and
3.6% off the rail, which led to the settling check below. Their delays were
kept.

.. list-table:: Largest shortfall of the kept table against the slowest vector at every point, stand-in schematic
   :header-rows: 1
   :widths: 46 18 18 18

   * - Rule
     - History tables (typ / slow)
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - one vector, the slowest at 1.5 ns and 60 fF
     - 36 / 36
     - 314.1 ps (88.7%)
     - 397.5 ps (80.0%)
   * - one vector, the slowest at 0.01 ns and 0.5 fF
     - 36 / 36
     - 39.7 ps (7.5%)
     - 185.9 ps (41.3%)
   * - every vector slowest at 0.01 ns and 0.5 fF or at 1.5 ns and 60 fF
     - 46 / 46
     - 0.15 ps
     - 1.45 ps (0.42%)
   * - every vector slowest at 0.01 ns and 60 fF or at 1.5 ns and 0.5 fF
       (the rule)
     - 45 / 47
     - 0.15 ps
     - 0.96 ps (0.76%)
   * - every vector slowest at one of the four corners
     - 56 / 61
     - 0.15 ps
     - 0.06 ps

The largest shortfalls of the single-vector rules are all on A-CO_B0_CI1 and
CI-S_A0_B0. The four corners leave no shortfall above 0.15 ps at either
corner, on falling edges where all seven vectors lie within a fraction of a
picosecond. The two corners of the rule in use, 0.01 ns into 60 fF and
1.5 ns into 0.5 fF, leave at most 0.96 ps (0.76%) at slow_1p08V_125C and
screen half as many points. They were chosen for the time of CI, which runs
both corners on two cores, after the four-corner rule below took 27.2
minutes for the stand-in alone.

The stand-in was then characterised in full at both corners with the
four-corner rule, 46 runs, two at a time on two cores, with
``settle {3.5e-9 70e3}``. The two corners took 27.2
minutes. The ngspice time without the history starts is that of the
operating-point decks and of the leakage, capacitance and through_CO runs.

.. list-table:: Full characterisation of the stand-in schematic
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - ngspice time with history starts (s)
     - 1509.7
     - 1707.1
   * - ngspice time without them (s)
     - 349.6
     - 395.4
   * - of which screening decks, history decks (s)
     - 566.2, 593.9
     - 641.5, 670.2
   * - history tables for the 36 edges
     - 58
     - 62
   * - delay entries that the history start gave
     - 723 of 900
     - 700 of 900
   * - largest increase over the operating point
     - 314.0 ps (40.1 to 354.1 ps)
     - 470.0 ps (973.2 to 1443.2 ps)
   * - median increase
     - 7.0 ps (2.0%)
     - 13.7 ps (2.1%)
   * - slew entries that the history start gave, largest increase
     - 436, 70.6 ps
     - 465, 123.5 ps

The largest increase at typ_1p20V_25C is on CO from rising A when !B&CI at
1.5 ns and 0.5 fF after A&B&!CI, where the operating point gives 40.1 ps
and A&B&CI gives 29.9 ps. Why CO follows A so closely from those two starts
was not looked into. At slow_1p08V_125C the largest is on S from rising CI
when !A&!B at 0.15 ns and 0.5 fF after !A&B&!CI, the case that the design
review measured 8 ns after B fell. With the history starts the cell's runs
take about 4.3 times the ngspice time. Both corners together add about
2470 s, or about 21 minutes on two cores.

The extracted cell was characterised with the rule in use (two screening
points) and ``settle {3.0e-9 62e3}``, 23 runs a corner, eight at a time on
eight cores. The increases are larger than on the stand-in, because the
extracted cell's weak nodes carry the wiring capacitance too.

.. list-table:: Characterisation of the extracted crow8_fa15_1
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - ngspice time of the 23 runs (s)
     - 841.4
     - 697.3
   * - of which operating-point, screening and history decks of the arcs (s)
     - 182.5, 213.9, 405.3
     - 159.6, 176.5, 324.6
   * - history tables for the 36 edges
     - 49
     - 47
   * - delay entries that a history start gave
     - 695 of 900
     - 692 of 900
   * - median increase over the operating point
     - 14.0 ps
     - 21.8 ps
   * - largest increase
     - 332.4 ps (936.7 to 1269.1 ps)
     - 597.9 ps (1190.8 to 1788.7 ps)

The largest increase at typ_1p20V_25C is on S when B falls into !A&!B&CI,
at 1.5 ns and 3 fF, after !A&!B&!CI. At slow_1p08V_125C it is on S when A
falls into the same state, at 0.5 ns and 0.5 fF, after the same vector.
In both, X has to fall from VDD through the two PMOS of the XOR to its weak
low, and the history start finds it higher than the operating point does.

Settling time of crow8_fa15_1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling time was measured on the stand-in at slow_1p08V_125C by running
each arc for 20 ns and finding when the output last left 2% of its rail. At
the slowest slew (1.5 ns) and 60 fF, S needed 5.19 ns after the end of the
input ramp from the operating point and 5.53 ns after its slowest preceding
vector (rising CI when !A&!B, after !A&B&!CI). CO needed 0.97 ns and about
1.1 ns. S ends furthest from its rail at the smallest slew, though, probably
because the weak sn has had the least time to creep. A second run of the
three pairs of run and edge that ended outside 2% in the grid run, at the
three smallest slews, found the worst in falling A when !B&CI after
!A&!B&!CI at 0.01 ns. It needed 2.50 ns at 0.5 fF and 6.05 ns at 60 fF.
These give ``settle {2.8e-9 60e3}`` for the stand-in. The extracted cell
was measured the same way at slow_1p08V_125C, on every single-input edge
after every other preceding vector at 10 ps and at the smallest and largest
loads. S came within 2% of its rail at most 2.92 ns after the ramp at
0.5 fF and 6.50 ns at 60 fF, both on CI rising into !A&!B&CI, so
char/cells.tcl holds ``settle {3.0e-9 62e3}`` (3.03 ns and 6.72 ns at those
loads). Every run of the cell checks its own end against the 2% rule.

Starts that signoff takes
~~~~~~~~~~~~~~~~~~~~~~~~~

signoff's arcs check, as read in its source (signoff/rig.py and
signoff/checks/arcs.py), runs each table point from the operating point of
the first vector of an input path that reaches the arc's side state, and
holds each vector of the path one step before the edge. Before it fails a
point, it runs up to six other ways to the same vector. The step is the
greatest of four times the delay plus five times the transition over the
cell's arcs in the Liberty tables, 5.27 ns at typ_1p20V_25C and 11.1 ns at
slow_1p08V_125C at 0.5 fF for crow8_fa15_1. The characteriser keeps the
slowest of the operating point and all seven preceding vectors, each held
2 ns.

For crow8_fa15_1 the slowest preceding vector is mostly !A&!B&!CI or
A&B&CI, after which X or sn is farthest from its level. In
``signoff run signoff/crow8.toml --only arcs``, 41 delay and slew items of
the cell lie 5% to 165% above signoff's runs, in eight arcs. The table keeps
the slower figure, because a block can hold either vector for 2 ns before the
edge. signoff/pending lists the eight arcs, each with its operating-point
start, the slowest start after a vector held one step and the slowest after
2 ns, from ``make fa15-sizing`` (Cells chapter, crow8_fa15_1, Sizes). The
largest, CO rising from A when !B&CI at slow_1p08V_125C, 500 ps and 0.5 fF,
takes 74 ps from the operating point, at most 97 ps after a vector held one
step and 255 ps after A&!B&!CI held 2 ns, and CO has a shoulder inside 40% to
60% of VDD in 13 of its 15 starts.

Leakage
-------

Leakage is the power drawn from all sources, supplies and inputs alike, at an
operating point in every input state, in nW. Every state is a separate
instance in one deck, with ``.option klu abstol=1e-9 vntol=1e-5 itl1=1000``
and a ``.nodeset`` of each output at its logic level. The operating point is
solved at the default gmin and again at gmin = 1e-15, and the second value is
reported. A state whose output is more than 10% of VDD from its logic level
fails the run. The ``when`` of each state is written in Liberty syntax, such
as ``!A&B``. A cell with no inputs has one state with an empty ``when``.

An operating point is used because a weak inner node can draw a current that
falls slowly for hundreds of nanoseconds after an edge, so any transient
window would decide the figure.

Pin capacitance
---------------

Each input has a run of its own. The pin is driven by a 50 ps ramp, rising
and falling, with every output loaded by the smallest table load (0.5 fF),
which is the load of signoff's capacitance runs. The capacitance is the
charge that the pin's source delivers from the start of the ramp to the end
of the run, divided by VDD. Every state of the other inputs is run, and the
largest value is reported for each edge (rise_capacitance and
fall_capacitance, pF). A pin that passes through a transmission gate or GDI
cell charges its output load, which is why the load is fixed.

Outputs driven through a channel
--------------------------------

An output that a transmission gate drives with no restoring stage is listed
in char/cells.tcl with ``through``, the inputs that reach it through a
channel (CO of crow8_fatg_1, from B and CI). Such an input charges the
output's load whenever its gate is on, so its capacitance grows with the
load while STA uses the one figure of the Liberty file. The characteriser
gives the output a run of its own, through_PIN, and sets its
max_capacitance from it.

The run repeats the pin-capacitance measurement of each listed input, both
edges in every state of the other inputs, with the output loaded in turn by
0.5, 1, 1.5, 2, 2.5, 3, 3.5, 4, 5, 6, 8, 10, 15, 25 and 60 fF, and every other
output by 0.5 fF. For each input and edge the largest value over the states
is kept. The max_capacitance of the output is the largest load up to which
every listed input stays within a factor of 1.35 of its own Liberty figure on
both edges, the factor within which signoff's arcs check holds pin
capacitance. A load past the first one that fails is not taken. An input
that is already past the factor at 0.5 fF fails the collection.

The table below was taken from the 16-site layout of crow8_fatg_1, before
its pin landings moved onto access points in the 17-site layout. The
17-site cell gives CI 18.43 fF at 0.5 fF in ``make char-check`` against
18.09 fF here, and the same max_capacitance of 6 fF at both corners.

.. list-table:: CI and B of crow8_fatg_1 (16 sites) against the load on CO at typ_1p20V_25C (fF), from the run through_CO of ``make char``
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Load on CO
     - 0.5
     - 3
     - 5
     - 6
     - 8
     - 10
     - 25
   * - CI rise
     - 18.09
     - 20.59
     - 22.59
     - 23.59
     - 25.58
     - 27.58
     - 42.57
   * - CI fall
     - 18.09
     - 20.59
     - 22.60
     - 23.60
     - 25.60
     - 27.60
     - 42.59
   * - B rise
     - 19.14
     - 20.08
     - 20.83
     - 21.18
     - 21.86
     - 22.49
     - 35.47
   * - B fall
     - 19.30
     - 21.60
     - 23.47
     - 24.41
     - 26.29
     - 28.19
     - 42.68

CI rises by 1 fF for each fF on CO, as the on gate ties it to the load. At
8 fF CI reaches 25.58 fF, past 1.35 x 18.09 = 24.42 fF, so CO's
max_capacitance is 6 fF. The slow corner gives 6 fF as well.

Energy
------

The energy of an arc and output edge is taken at every grid point of the
arc's run, in pJ.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Term
     - Definition
   * - Window
     - from the start of the input ramp (100 ps) to the end of the run
   * - Supply energy
     - VDD times the charge delivered by the VDD source over the window
       (VSS is at 0 V and delivers no energy)
   * - Leakage
     - the supplies' share of the operating-point leakage of the state
       before the edge, up to the input's 50% point, and of the state after
       it from there to the end of the window
   * - Load
     - on a rising output, C_load times VDD squared times the supplies'
       share of the load's charge, but never more than VDD times the
       charge that the supplies delivered. On a falling output nothing is
       taken off.
   * - Share
     - the growth of the supplies' charge from this load to the next load
       of the row (to the previous one at the largest load), divided by
       the growth of C_load times VDD, kept between 0 and 1. It is about 1
       where the cell's own devices charge the load, and about 0 where an
       input charges it through a channel.
   * - rise_power, fall_power
     - supply energy less leakage less load, for a rising and a falling
       output

The load term is the full CV2 that the supplies deliver into the load on a
rising output, so the internal energy excludes both the half stored in the
load and the half burnt in the pull-up. Switching power is left to the tool
that reads the Liberty file. Where an input, not the supplies, charges the
output (CO of crow8_fatg_1 from B or CI), the share is about 0 and the load
term falls away, so the supplies' energy for the cell's inner nodes is not
taken off as if it had charged the load. The cap on the load term keeps a
cell whose supplies deliver less than the load's charge from reporting a
negative internal energy of that size. A falling edge can
still report a small negative energy, because the rising input returns charge
to VDD through the PMOS gate overlap. For crow8_inv_1 at the typical corner
this is -0.6 fJ at the smallest slew and load, against +3.9 fJ on the rising
edge.

Result file
-----------

Each build/char/CORNER/CELL.dict is a Tcl dict with one key a line. Units are
ns, pF, pJ, nW, V and C. Tables hold five rows (input slew) of five values
(output load).

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Key
     - Value
   * - cell, corner, process, vdd, temp
     - the cell and its corner
   * - slews, loads
     - index_1 and index_2
   * - pins
     - each pin with its direction, with rise_capacitance and
       fall_capacitance for inputs and the Liberty function for outputs
   * - leakage
     - a list of ``{when W value P}``, one for each input state
   * - arcs
     - a list of ``{pin related sense when cell_rise rise_transition
       cell_fall fall_transition rise_power fall_power}``

Failures
--------

The characteriser exits non-zero, and leaves no result behind, in each of
these cases.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Case
     - Seen by
   * - ngspice exits non-zero or its log is missing
     - the run's exit status
   * - an ngspice error, a failed measure, an aborted analysis or a time
       step too small
     - the log's lines, because ngspice exits 0 after most errors
   * - a measure that gives no value, or a value that is not a number
     - every point prints one line, which must hold every field as a number
   * - a log that stops early, or a point missing or given twice
     - the log's last line and the count of points
   * - a deck's step option or a simulated step above 10 ps
     - the ``tran`` lines of the deck and the largest step of every point,
       each reported with its slew and load
   * - an output that has not settled, or is at the wrong level in a
       leakage state
     - the output's last value or operating point
   * - an unknown corner, a kit other than ihp-sg13g2, a cell without a
       description, or ports that differ from the description
     - the run's arguments and the netlist's subcircuit line
   * - a run's result missing or garbled when a cell is collected
     - the collection

Checks
------

``make char-check`` repeats one table point of each cell with a maximum step
of 1 ps and compares the delay and slew of both output edges with the table.
The point is the smallest slew and load of the first arc, where the step
matters most, in the state that the table selected. The check fails when a
figure differs by more than 3% or 1 ps, whichever is larger. A table built
with a swapped edge of crow8_inv_1 differs by 1.3 ps and fails. crow8_tie has
no arcs and is passed over.

.. list-table:: Table against the 1 ps run at typ_1p20V_25C, slew 0.01 ns, load 0.5 fF (ps)
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - crow8_inv_1 table
     - 1 ps run
     - crow8_buf_1 table
     - 1 ps run
   * - cell_rise
     - 14.124
     - 14.125
     - 39.436
     - 39.433
   * - rise_transition
     - 9.500
     - 9.482
     - 12.668
     - 12.660
   * - cell_fall
     - 12.833
     - 12.833
     - 43.377
     - 43.367
   * - fall_transition
     - 7.041
     - 7.046
     - 12.474
     - 12.462

For crow8_fa28_1 the point is the per-state arc from A to S when !B&!CI,
compared with a separate 1 ps run of the extracted netlist in that state.
In ``make char-check`` at typ_1p20V_25C the table gave 70.925 ps (cell_rise),
19.165 ps (rise_transition), 134.640 ps (cell_fall) and 27.336 ps
(fall_transition) against 70.918, 19.136, 134.634 and 27.203 ps.
For crow8_fatg_1 (17 sites), at the same arc and state, the table gave
110.700, 16.183, 130.420 and 21.594 ps against 110.661, 16.147, 130.406 and
21.534 ps.

The differences stay below 0.2 ps because trtol = 0.15 already shortens the
steps on every edge. The 10 ps limit binds between edges.

The same target compares the capacitance of crow8_inv_1 A, of
crow8_fatg_1 CI when !A&B and of crow8_fa15_1 CI when !A&B, at the typical
corner with a hand sum. Two
operating points of the extracted netlist, with the pin at 0 and at VDD and
the other inputs in the stated state, give each device's intrinsic gate
capacitance (cgg of the PSP model), its gate-source and gate-drain overlap
(cgsol, cgdol) and its source and drain junctions (cjs, cjd), each averaged
over the two points. The pin's source charges the pin and every net that a
channel ties to it and that moves with it by more than half of VDD. A
channel ties two nets when its device is on at both pin levels (the NMOS
gate above half of VDD, the PMOS gate below) and its gate does not move with
the pin. A net that moves only because the pin drives the gates that feed it,
such as sn of crow8_fa15_1 through its GDI pair on CI, draws its charge from
elsewhere and is left out. Each
capacitance with an end on one of those nets is weighted by how far that end
moves against the other one, as a share of VDD: 1 against a rail, 2 for an
inverter's output, which swings the other way, and about 0 between two nets
that move together. The check fails outside a factor of 1.3 either way.

.. list-table:: Hand sum of crow8_inv_1 A at typ_1p20V_25C (fF)
   :header-rows: 1
   :widths: 52 16 12 20

   * - Part
     - Capacitance
     - Weight
     - Charge over swing
   * - wiring to VDD and VSS (Cw0 to Cw3)
     - 0.424
     - 1
     - 0.424
   * - wiring to Y (Cw4)
     - 0.063
     - 2
     - 0.125
   * - PMOS intrinsic gate
     - 0.178
     - 1
     - 0.178
   * - PMOS gate-source overlap
     - 0.407
     - 1
     - 0.407
   * - PMOS gate-drain overlap
     - 0.372
     - 2
     - 0.744
   * - NMOS intrinsic gate
     - 0.196
     - 1
     - 0.196
   * - NMOS gate-source overlap
     - 0.367
     - 1
     - 0.367
   * - NMOS gate-drain overlap
     - 0.346
     - 2
     - 0.692
   * - Sum
     -
     -
     - 3.134

The characterised value is 3.210 fF for both edges, 1.024 times the hand sum.

For crow8_fatg_1 CI when !A&B, the multiplexer gates from CI to sn and to CO
are on, and sn and CO move with CI. With the 16-site layout the hand sum had
65 terms: 9.05 fF of overlap, 4.57 fF of wiring, 2.69 fF of junctions and
0.75 fF of intrinsic gate, 17.05 fF in all, against 18.09 fF characterised
(1.061). The 17-site layout gives 17.31 fF against 18.43 fF (1.064). The terms are printed by ``make char-check`` and
kept in build/char/check/capacitance_crow8_fatg_1_CI.txt.

For crow8_fa15_1 CI when !A&B, X = 1 and the carry transmission gate ties CI
to CO. The hand sum of CI and CO is 6.72 fF and the characterised value in
that state 7.44 fF, 1.107 times the sum. Before channels were required, the
sum also took in sn, which moves with CI in that state, and came to
11.74 fF, 0.634 of the characterised value, outside the factor of 1.3.

Comparison with signoff's decks
-------------------------------

The definitions were matched against the decks that signoff writes. A trial
Liberty file for crow8_inv_1 with a 5x5 table was placed in build/, and a
copy of signoff/crow8.toml named char-trial with a ``lib`` on each corner was
run as ``signoff run signoff/char-trial.toml --only arcs -v``. Its decks are
build/signoff/char-trial/models/crow8_inv_1/CORNER/arcs1-0.sp, arcs2-0.sp,
arcs3-0.sp and leakage.sp. The same run was then repeated with the Liberty
files that char/liberty.tcl wrote from this characteriser's results for
crow8_inv_1, crow8_buf_1 and crow8_tie, and all 78 items of the arcs check
passed at both corners. The largest difference was 0.7 ps on a 167 ps slew.
The copy was removed afterwards.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Item
     - signoff's decks
     - char/
   * - Models and setup
     - the corner libraries, bondpad include, seed, temperature and vdd
       above, with .spiceinit holding one thread and the four OSDI models
     - the same
   * - Netlist
     - the extracted netlist, identical to build/extracted/CELL.spice
     - build/extracted/CELL.spice
   * - Waveform
     - a straight ramp of full time slew / 0.6, from 40 ps + ramp / 2
     - the same ramp, from 100 ps
   * - Thresholds
     - from the Liberty file: 50% delay, 20% and 80% slew
     - the same
   * - Load
     - a capacitor of the table's load on the output
     - the same
   * - Transient options
     - as above, run to 2 ns + 40 ps + twice the ramp, longer where the
       table's figures are large
     - the same options, run to the ramp's end + 1.5 ns + 40 ps/fF
   * - Time step
     - step 100 ps + ramp / 10, about 100 ps, with trtol ruling the edges
     - 10 ps
   * - Measures
     - the waveforms written by wrdata and read after the run
     - ngspice's meas inside the run
   * - Grid points
     - one point for each output edge, repeated after a full input cycle,
       and three bend points along the slew axis at one load, for each arc
       and corner
     - every point, each from the operating point of its start state
   * - Side states
     - the slowest that the ``when`` allows
     - one arc for each state, so the slowest that a ``when`` allows is that
       state (signoff's arcs check passed 240 items with crow8_fa28_1's per
       state arcs at both corners)
   * - Leakage
     - all sources, one instance for each state, operating point at the
       default gmin and at 1e-15, nodeset on the outputs
     - the same, reporting the value at 1e-15
   * - Pin capacitance
     - charge from the input source over the run, divided by VDD, with a
       50 ps ramp of each edge into the smallest table load (3.21 fF for
       crow8_inv_1 A at typ_1p20V_25C)
     - the same, over every side state, taking the largest (3.21 fF)
   * - Energy
     - rise_power plus fall_power at the smallest slew and load, against
       the supplies' energy less leakage (from runs with the input held
       for 2 ns) and less the load's CV2 (3.324 fJ for crow8_inv_1 at
       typ_1p20V_25C)
     - each edge at every grid point, less operating-point leakage and the
       load's CV2 on a rising output (3.324 fJ for the same sum)

The same comparison was made for crow8_fatg_1 with its 16-site layout, whose
CO is driven only through a transmission gate, in the arcs check of ``signoff run
signoff/crow8.toml --only logic,liberty,arcs,rebuilt -v`` with the Liberty
files of ``make lib``. Its decks are
build/signoff/crow8/models/crow8_fatg_1/typ_1p20V_25C/leakage.sp and
arcs1-0.sp to arcs2-0.sp.

.. list-table:: crow8_fatg_1 against signoff's decks at typ_1p20V_25C
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Liberty (char/)
     - signoff's ngspice
     - signoff's reading
   * - leakage when !A&!B&!CI
     - 351.8 pW
     - 351.8 pW from all sources, at its gmin and at 1e-15
     - within a factor of 1.35
   * - rise_power plus fall_power of CO from A when !B&CI, slew 10 ps,
       load 0.5 fF
     - 27.20 fJ
     - 27.19 fJ from the supplies beyond leakage
     - CI, not the supplies, charges the load, so no CV2 is taken off
   * - rise_power plus fall_power of S from A when !B&CI, slew 10 ps,
       load 0.5 fF
     - 26.48 fJ
     - 25.75 fJ beyond leakage and the load's CV2
     - within a factor of 1.35
   * - capacitance of CI
     - 18.10 fF
     - 7.74 to 18.09 fF over the states
     - the largest state equals the Liberty figure

At slow_1p08V_125C the same run compared the energy of CO from A when B&!CI
at 0.5 fF, 25.92 fJ against 25.91 fJ. An earlier sign-off run, before the
load term took the supplies' share, compared that arc at 6.006 fF and
printed 18.91 fJ for the Liberty sum against 32.61 fJ from the supplies
beyond leakage, a factor of 1.72, and still passed it. The characteriser
then took the full CV2 off the rising CO although B charged the load. With
the share, the Liberty sum of that arc at 6.006 fF is 25.94 fJ, interpolated
from the tables of ``make char``. How signoff judges an output that an input
charges was not found out, so that pass is not relied on.

signoff also repeats the rising-output edge with 4 fF more on the output.
The supply charge grows by 4.95 fC, against 4.8 fC for 4 fF at 1.2 V, which
shows that the supplies charge the load of crow8_inv_1. signoff compares only
the sum of rise_power and fall_power of a pin, within a factor of 1.35, so
the split between the two edges is the characteriser's own.

crow8_fa15_1 was compared in the same way, in the arcs check of
``signoff run signoff/crow8.toml --only arcs -v`` with the Liberty files
of the characterisation above. Its decks are
build/signoff/crow8/models/crow8_fa15_1/typ_1p20V_25C/leakage.sp and
arcs1-0.sp to arcs3-2.sp.

.. list-table:: crow8_fa15_1 against signoff's decks
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Liberty (char/)
     - signoff's ngspice
     - signoff's reading
   * - leakage when !A&!B&CI, typ_1p20V_25C
     - 8733 pW
     - 8733 pW from all sources, at its gmin and at 1e-15
     - within a factor of 1.35
   * - rise_power plus fall_power of CO from B when !A&CI, typ_1p20V_25C,
       slew 10 ps, load 0.5 fF
     - 63.84 fJ
     - 52.0 fJ from the supplies beyond leakage
     - CI charges the load, so no CV2 is taken off; within 1.35 (1.23)
   * - rise_power plus fall_power of S from CI when A&!B, typ_1p20V_25C,
       slew 10 ps, load 0.5 fF
     - 33.67 fJ
     - 25.1 fJ beyond leakage and the load's CV2
     - within 1.35 (1.34)
   * - rise_power plus fall_power of S from A when B&CI,
       slow_1p08V_125C, slew 10 ps, load 0.5 fF
     - 20.68 fJ
     - 21.19 fJ beyond leakage and the load's CV2
     - within 1.35
   * - capacitance of CI, typ_1p20V_25C
     - 16.37 fF
     - 5.74 to 13.84 fF over the states
     - within 1.35

The leakage is an operating point on both sides and agrees exactly, although
in !A&!B&CI the weak sn drives the output inverter with 8.7 nA at DC and
with hundreds of nanoamperes just after an edge (DR6). The energy of S from CI
when A&!B lies at 1.34 times signoff's figure, just inside the bar. In both
states of that arc sn holds a weak level, so the output inverter draws a
crowbar current that decays for many nanoseconds. The characteriser
integrates the supply current to the end of its run (about 3 ns after the
edge) and takes off the operating-point leakage, which is far below that
current, while signoff's window and leakage are its own. The figure
therefore depends on the window, as DR6 says, and this is the arc to watch
if the window or the settling time changes.

The arcs check passed 227 of the 268 delay and slew items of
crow8_fa15_1 and failed 41 (33 delays and 8 slews), all with the table above
signoff's ngspice, by 5.2% to 164.6%. For a point that misses, signoff runs
the arc again from the saved end state of its own earlier runs of the cell
(the decks arcsN-1 and arcsN-2 with their .nodes files), about 5 ns into the
vector before, and reports the closest start. None of those starts is the
characteriser's slowest preceding vector held for 2 ns, where X and sn are
still far from their DC levels. For A-S_B0_CI1 with A falling at
slow_1p08V_125C, 0.15 ns and 60 fF, for example, the operating point gives
3.00 ns, the start after !A&!B&!CI gives 3.49 ns, and signoff's closest start
gives 3.00 ns. These items stay open in signoff/pending under a row that
begins 'tool:', and the 1 ps comparison of ``make char-check``, which
repeats both starts, stands in for them.

Run time
--------

Each corner has 76 runs: 7 for crow8_inv_1, crow8_buf_1 and crow8_tie, 22
for crow8_fa28_1 (leakage, three pin capacitances and 18 arcs), 23 for
crow8_fatg_1 (the same and through_CO), and 24 for crow8_fa15_1 (the same
as crow8_fatg_1 and its holds). ``make char`` prints the ngspice time of each
corner and of each cell by kind of run. The table below compares two CI runs
on clean clones with ``taskset -c 0,1 .ci/run``, on two cores of the same
machine: commit 7a2c9ff, before the holds were shared, and commit aa24534.
In the first, the pin capacitance column holds the capacitance and
through_CO runs, and the screening and history decks held every point.

.. list-table:: ngspice time of crow8_fa15_1 by kind of run (s)
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Run, corner
     - table
     - holds
     - screen
     - history
     - pin capacitance
     - leakage
   * - 7a2c9ff, typ_1p20V_25C
     - 269.8
     - none
     - 300.8
     - 543.3
     - 72.0
     - 1.0
   * - aa24534, typ_1p20V_25C
     - 247.5
     - 36.6
     - 161.1
     - 288.3
     - 62.0
     - 1.0
   * - 7a2c9ff, slow_1p08V_125C
     - 213.5
     - none
     - 235.2
     - 443.6
     - 41.7
     - 0.9
   * - aa24534, slow_1p08V_125C
     - 240.4
     - 39.2
     - 154.4
     - 246.3
     - 50.0
     - 0.6

The holds, screening and history took 925.9 s of ngspice at both corners
against 1522.9 s before, 39% less. The char step took 1688 s in the first
run (3302 s of ngspice) and 1407 s in the second (2768 s). The decks of the
other cells did not change, yet crow8_fa28_1 took 616.4 s of ngspice at both
corners in the first run and 611.2 s in the second, and a run of 2fb3852 in
between gave 748.8 s, so the same decks move by up to about a quarter from
run to run on this machine.
