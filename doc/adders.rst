Adder figures
=============

The adder bench measures the library's three full adders beside the kit's
cells on one stimulus, after extraction, and writes reports/adders.md with
reports/adders.csv. The method follows section 4.1.1 of *Design and analysis
of a low-power and low-area full adder circuit using 45 nm CMOS technology*:
the delay from 50% of the input to 50% of the output for every output
transition, the greatest of them as the cell's delay, PDP as that delay times
the average power, and the area from the layout. The report gives the
figures of both corners and ranks the rows by area, because least area is the
library's target. This chapter describes the bench and does not repeat its
figures.

Rows
----

.. list-table:: Rows of the adder bench
   :header-rows: 1
   :widths: 15 45 40

   * - Row
     - Cells
     - Note
   * - fa28_1
     - crow8_fa28_1
     - mirror adder
   * - fatg_1
     - crow8_fatg_1
     - transmission-gate adder
   * - fa15_1
     - crow8_fa15_1
     - GDI and pass-transistor adder with weak inner nodes
   * - kit_fa
     - the adder that Yosys with ABC maps from benches/kit_fa.v onto the
       kit's typical Liberty file
     - stands in for the kit's full adder, which the kit does not ship
   * - kit_xor2_1
     - sg13g2_xor2_1
     - takes A and B of the stimulus

The kit's cells are extracted by ``signoff extract`` as the library's are, so
every row carries parasitics from the same extractor. The report lists the
name patterns under which the kit's Liberty file was searched for a full
adder.

Bench
-----

benches/adders.tcl writes the deck benches/adders.sp (``make benches``), and
signoff's [[rebuilt]] holds the committed deck equal to a fresh one. The deck
holds:

* one ideal source for each of A, B and CI, with a 100 ps ramp;
* for each row, its own supply, which feeds both the row's cells and one
  crow8_buf_1 for each of the row's inputs, for the kit's rows too;
* two crow8_inv_1 on each output, on a load supply that no row's figure
  includes.

The drivers sit on the row's supply because a pass-transistor or
transmission-gate cell draws much of its charge through its inputs (finding
input_energy of the design review).

The stimulus walks from 000 through every ordered pair of different vectors
of (A, B, CI) exactly once, 56 input transitions with 2 ns a vector, which is
the time for which the characteriser holds the preceding vector of a cell
with weak nodes. The walk starts from the operating point at 000. The longest
time step is 5 ps, and ngspice writes the pins of every row to adders.txt in
the run's folder.

Figures
-------

``tclsh benches/adders.tcl post`` runs after each run of the deck under
signoff and prints the figures of each row. The same reader writes the
report.

.. list-table:: Figures of each row
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - delay
     - For every output whose value changes, from the 50% crossing of the
       first of the row's inputs to switch, taken at the cell's pin, to the
       output's last 50% crossing in the same vector. The row's delay is the
       greatest, and the report names its transition. An input or output that
       does not cross 50% in its vector stops the reader.
   * - power
     - The charge that the row's supply delivers over the 56 vectors
       (``meas integ``) times VDD, over 112 ns. It includes the drivers.
   * - PDP
     - delay times power.
   * - area
     - The SIZE of each cell's LEF, which is its PR boundary, summed over the
       cells of a row. For the kit's cells of the report the LEF SIZE and the
       189/4 boundary of the kit's GDS were compared once with KLayout and
       are equal.
   * - transistors
     - The MOS devices of the row's cells in the netlist that signoff
       simulated.
   * - glitches
     - Outputs that cross 50% in a vector where their value does not change.
   * - unsettled
     - Outputs that end a vector farther than 10% of VDD from their rail.
       The next vector starts from where such an output is.

signoff/crow8.toml gives each row a specification row, ``adders_ROW_settled``,
that allows no unsettled output at either corner. The other figures have no
limit and are printed.

Checks of the measurement
-------------------------

benches/adders_check.tcl runs on the typical corner's run folder and its
results are part of the report.

* The bench's delay of crow8_fa28_1 S rising from 000 to 100, with A
  switching, is compared with OpenSTA's delay from the Liberty table at the
  input slew that the bench measured at the pin, with the other inputs held
  by case analysis and two crow8_inv_1 on each output. They must agree within
  10%.
* The worst delay of crow8_fa15_1 is set beside OpenSTA's greatest delay
  from the same input edge to the same output edge over every state of the
  other inputs. The difference is reported and has no limit, because the
  characteriser starts this cell from its slowest preceding vector, which one
  walk through the vectors does not repeat.
* The power of crow8_fa28_1 is compared with a hand sum of the switched
  capacitance, which must agree within a factor of 1.5. Each net that the
  row's supply charges takes its extracted wiring capacitance and its
  devices' gate, overlap and junction capacitances at the operating point,
  averaged over the eight vectors. The sum of each net's capacitance times
  the number of its rises over the walk, times VDD squared, over 112 ns, is
  the hand sum. It leaves out short-circuit current and glitches, so it lies
  below the bench.

Runs
----

``make adders`` runs ``signoff sim signoff/crow8.toml adders`` at both
corners, then the checks, then the report. ``make check`` includes it, and
``signoff run`` simulates the bench again for its specification rows.

In the run made for this revision on 2026-12-20, crow8_fa15_1 has the least
area of the three full adders (22.58 um2, against 27.42 um2 for crow8_fa28_1
and 50.80 um2 for the mapped kit adder on its 3.78 um rows), and the greatest
delay, power and PDP of them at typ_1p20V_25C: 828.6 ps, 22.09 uW and
18.30 fJ, against 213.3 ps, 19.66 uW and 4.19 fJ for crow8_fa28_1. At
slow_1p08V_125C its S, rising from 000 to 001 after the operating point,
crosses 50% after 1715 ps and ends the vector at 0.590 V, so the row
``adders_fa15_1_settled`` is missed and stands in signoff/pending.
``make fa15-sizing`` found that MPx and MPp in two fingers settle S at that
corner but make the cell 17 sites wide, so it was kept at 14 (Cells chapter,
crow8_fa15_1, Sizes).

The first paper's table 3 at 45 nm and 1 V is printed at the end of the
report as context only. None of its figures is compared with the SG13G2
figures.
