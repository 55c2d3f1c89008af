Cells
=====

The library is built on crow8Site and the row of the Template chapter. Cell
names follow crow8_FUNCTION_DRIVE. Every cell has the supply pins VDD and VSS
on its rails, and its width is a whole number of sites. The cells below are
built now. Area is the width times the row height.

.. list-table:: Cells built now
   :header-rows: 1
   :widths: 20 30 10 15 15 20

   * - Cell
     - Function
     - Sites
     - Width (um)
     - Area (um²)
     - LEF class
   * - crow8_inv_1
     - Y = !A
     - 3
     - 1.44
     - 4.8384
     - CORE
   * - crow8_buf_1
     - X = A
     - 4
     - 1.92
     - 6.4512
     - CORE
   * - crow8_tie
     - HI = 1, LO = 0
     - 3
     - 1.44
     - 4.8384
     - CORE
   * - crow8_fa28_1
     - S = A ^ B ^ CI, CO = maj(A, B, CI)
     - 17
     - 8.16
     - 27.4176
     - CORE
   * - crow8_fatg_1
     - S = A ^ B ^ CI, CO = maj(A, B, CI)
     - 17
     - 8.16
     - 27.4176
     - CORE
   * - crow8_fa15_1
     - S = A ^ B ^ CI, CO = maj(A, B, CI)
     - 14
     - 6.72
     - 22.5792
     - CORE
   * - crow8_tap
     - well and substrate ties
     - 2
     - 0.96
     - 3.2256
     - CORE WELLTAP
   * - crow8_fill_1
     - filler
     - 1
     - 0.48
     - 1.6128
     - CORE SPACER
   * - crow8_fill_2
     - filler
     - 2
     - 0.96
     - 3.2256
     - CORE SPACER

The cells are tapless. In every schematic each PMOS bulk is tied to VDD and
each NMOS bulk to VSS. The layouts contain no well or substrate tie, and
crow8_tap ties the NWell and the substrate of the row. Every cell carries the
NWell and pSD bands of the template at the same heights, so any two cells
abut in any order and flip.

Every logic cell is characterised at both corners (Characterisation
chapter), and its timing, capacitance and power are in lib/crow8_CORNER.lib.
This chapter gives only the figures that chose a cell's sizes.

crow8_inv_1
-----------

crow8_inv_1 is a static CMOS inverter (Y = !A). Each device fits its gate
window in one finger, which matches the smallest drive of the kit's own
sg13g2_inv_1.

.. list-table:: crow8_inv_1 pins
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - A
     - input
     - data input
   * - Y
     - output
     - Y = !A
   * - VDD
     - inout
     - supply, rail on the top edge
   * - VSS
     - inout
     - ground, rail on the bottom edge

.. list-table:: crow8_inv_1 transistors
   :header-rows: 1
   :widths: 12 22 12 12 12 30

   * - Device
     - Model
     - W (um)
     - L (um)
     - Fingers
     - Role
   * - MN
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - 1
     - pulls Y low when A is high
   * - MP
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - 1
     - pulls Y high when A is low

crow8_buf_1
-----------

crow8_buf_1 is a non-inverting buffer (X = A) built from two static CMOS
inverters in series. The first stage (MN1 and MP1) drives the inner net mid
from A, and the second stage (MN2 and MP2) drives X from mid.

Both inverters share one diffusion strip, with a common source contact between
the two gates. The first-stage devices are narrower than those of the second
stage, so the diffusion steps at the shared source contact. That contact has
one cut on the NMOS side and two on the PMOS side. A is Metal1 on the first
site column, with access points on tracks 3 to 5. X lies on the fourth site
column, with access points on tracks 2, 5 and 6.

.. list-table:: crow8_buf_1 pins
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - A
     - input
     - data input
   * - X
     - output
     - X = A
   * - VDD
     - inout
     - supply, rail on the top edge
   * - VSS
     - inout
     - ground, rail on the bottom edge

.. list-table:: crow8_buf_1 transistors
   :header-rows: 1
   :widths: 12 22 12 12 12 30

   * - Device
     - Model
     - W (um)
     - L (um)
     - Fingers
     - Role
   * - MN1
     - sg13_lv_nmos
     - 0.55
     - 0.13
     - 1
     - pulls mid low when A is high
   * - MP1
     - sg13_lv_pmos
     - 0.84
     - 0.13
     - 1
     - pulls mid high when A is low
   * - MN2
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - 1
     - pulls X low when mid is high
   * - MP2
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - 1
     - pulls X high when mid is low

crow8_tie
---------

crow8_tie supplies the constants HI = 1 and LO = 0. Its two devices are
cross-coupled. MP connects VDD to HI and has its gate on LO, and MN connects
LO to VSS and has its gate on HI. Each output is taken from a drain, and no
gate in the cell is tied to a rail. HI is Metal1 on the first site column, with
access points on tracks 3 to 5. LO lies on the third site column, with access
points on tracks 2 to 4.

.. list-table:: crow8_tie pins
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - HI
     - output
     - constant 1, drain of MP
   * - LO
     - output
     - constant 0, drain of MN
   * - VDD
     - inout
     - supply, rail on the top edge
   * - VSS
     - inout
     - ground, rail on the bottom edge

.. list-table:: crow8_tie transistors
   :header-rows: 1
   :widths: 12 22 12 12 12 30

   * - Device
     - Model
     - W (um)
     - L (um)
     - Fingers
     - Role
   * - MP
     - sg13_lv_pmos
     - 1.12
     - 0.13
     - 1
     - holds HI at VDD while LO is low
   * - MN
     - sg13_lv_nmos
     - 0.74
     - 0.13
     - 1
     - holds LO at VSS while HI is high

The cell has no input, and its state is set at power-up. Both outputs start
at 0 V. As VDD rises, MP conducts because its gate is low, HI follows VDD, and
MN then holds LO at VSS.

signoff's bench tie_powerup (benches/tie_powerup.sp) ramps VDD from 0 V in
1 us with the outputs left free, and reads HI and LO 2 us after the end of the
ramp. Its results are checked by the rows below, each as a share of the
supply.

.. list-table:: crow8_tie power-up rows
   :header-rows: 1
   :widths: 30 20 50

   * - Row
     - Output
     - Limit
   * - tie_hi_at_powerup
     - HI
     - at least 90 %
   * - tie_lo_at_powerup
     - LO
     - at most 10 %

Note that the cell recovers from a wrong state slowly. If the outputs were
forced to the wrong levels with the supply already up, both devices would be
off, and only leakage would return the outputs to their levels. That takes
microseconds or more, and longest when cold, so a design must not rely on the
tie cell to recover from a disturbance faster than that. No committed bench
measures this yet.

crow8_fa28_1
------------

crow8_fa28_1 is the conventional 28-transistor CMOS full adder of *Design and
analysis of a low-power and low-area full adder circuit using 45 nm CMOS
technology* (sections 4.1 and 5.1), drawn as a mirror adder. The paper's
figure is not in its text, so the table below is the project's reading of it.
A carry stage drives the inner node cob = !CO from A, B and CI, a sum stage
drives sb = !S from A, B, CI and cob, and two inverters restore S and CO. The
pull-up network of each stage has the same series and parallel structure as
its pull-down network, so N and P devices of one gate share a poly column.

.. list-table:: crow8_fa28_1 pins
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - A, B
     - input
     - addend bits
   * - CI
     - input
     - carry in
   * - S
     - output
     - S = A ^ B ^ CI
   * - CO
     - output
     - CO = (A & B) | (A & CI) | (B & CI)
   * - VDD
     - inout
     - supply, rail on the top edge
   * - VSS
     - inout
     - ground, rail on the bottom edge

.. list-table:: crow8_fa28_1 transistors (L = 0.13 um, one finger each)
   :header-rows: 1
   :widths: 9 8 7 9 9 7 51

   * - Device
     - Type
     - Gate
     - Drain
     - Source
     - W (um)
     - Role
   * - MN1
     - nmos
     - A
     - n1
     - VSS
     - 0.74
     - carry stage, parallel pair A | B to VSS
   * - MN2
     - nmos
     - B
     - n1
     - VSS
     - 0.74
     - carry stage, parallel pair A | B to VSS
   * - MN3
     - nmos
     - CI
     - cob
     - n1
     - 0.74
     - carry stage, pulls cob low when CI is high and A or B is high
   * - MN4
     - nmos
     - A
     - cob
     - n2
     - 0.74
     - carry stage, series pair A & B
   * - MN5
     - nmos
     - B
     - n2
     - VSS
     - 0.74
     - carry stage, series pair A & B
   * - MP1
     - pmos
     - A
     - p1
     - VDD
     - 1.12
     - carry stage, parallel pair to VDD
   * - MP2
     - pmos
     - B
     - p1
     - VDD
     - 1.12
     - carry stage, parallel pair to VDD
   * - MP3
     - pmos
     - CI
     - cob
     - p1
     - 1.12
     - carry stage, pulls cob high when CI is low and A or B is low
   * - MP4
     - pmos
     - A
     - cob
     - p2
     - 1.12
     - carry stage, series pair
   * - MP5
     - pmos
     - B
     - p2
     - VDD
     - 1.12
     - carry stage, series pair
   * - MN6, MN7, MN8
     - nmos
     - A, B, CI
     - n3
     - VSS
     - 0.74
     - sum stage, parallel triple A | B | CI to VSS
   * - MN9
     - nmos
     - cob
     - sb
     - n3
     - 0.74
     - sum stage, pulls sb low when !CO and (A or B or CI)
   * - MN10
     - nmos
     - A
     - sb
     - n4
     - 0.74
     - sum stage, series triple A & B & CI
   * - MN11
     - nmos
     - CI
     - n4
     - n5
     - 0.74
     - sum stage, series triple, middle device
   * - MN12
     - nmos
     - B
     - n5
     - VSS
     - 0.74
     - sum stage, series triple
   * - MP6, MP7, MP8
     - pmos
     - A, B, CI
     - p3
     - VDD
     - 1.12
     - sum stage, parallel triple to VDD
   * - MP9
     - pmos
     - cob
     - sb
     - p3
     - 1.12
     - sum stage, pulls sb high when CO and not (A and B and CI)
   * - MP10
     - pmos
     - A
     - sb
     - p4
     - 1.12
     - sum stage, series triple
   * - MP11
     - pmos
     - CI
     - p4
     - p5
     - 1.12
     - sum stage, series triple, middle device
   * - MP12
     - pmos
     - B
     - p5
     - VDD
     - 1.12
     - sum stage, series triple
   * - MN13, MP13
     - nmos, pmos
     - cob
     - CO
     - VSS, VDD
     - 0.74, 1.12
     - output inverter of the carry
   * - MN14, MP14
     - nmos, pmos
     - sb
     - S
     - VSS, VDD
     - 0.74, 1.12
     - output inverter of the sum

Sizes
~~~~~

Every NMOS is 0.74 um and every PMOS 1.12 um wide, the sizes of
crow8_inv_1. The output inverters therefore give S and CO the rise and fall
balance of crow8_inv_1 into the same load. The stages were sized in a
sizing run on the extracted netlist of the finished layout: the widths of one
group of devices were scaled in build/extracted/crow8_fa28_1.spice
(diffusion areas and perimeters with them, wiring unchanged), every input
edge was applied in every side state with a 40 ps slew at typ_1p20V_25C, and
each output carried 6 fF. The delays are the worst and the pin capacitance
the largest charge that an input's source gave over 2 ns, divided by VDD.
The run's script was not kept in the project, and its figures are not those
of the Liberty file, whose pin capacitance is taken at 0.5 fF.

.. list-table:: Sizing run of crow8_fa28_1 at typ_1p20V_25C, 40 ps slew, 6 fF (ps, and pin capacitance in fF)
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Widths (um)
     - CO fall
     - CO rise
     - S fall
     - S rise
     - Pin A, B, CI
   * - all at 0.74 and 1.12 (chosen)
     - 145
     - 120
     - 197
     - 212
     - 11.3, 12.0, 8.2
   * - carry NMOS 0.55
     - 140
     - 145
     - 219
     - 209
     - 11.0, 11.5, 8.0
   * - carry NMOS 1.04
     - 156
     - 101
     - 181
     - 220
     - 12.0, 12.8, 8.7
   * - carry PMOS 0.84
     - 173
     - 116
     - 195
     - 239
     - 10.9, 11.5, 8.1
   * - sum NMOS 1.04
     - 149
     - 123
     - 212
     - 196
     - 12.3, 12.9, 9.1
   * - sum NMOS 0.55
     - 143
     - 118
     - 188
     - 231
     - 10.7, 11.5, 7.9
   * - sum PMOS 0.84
     - 143
     - 118
     - 217
     - 203
     - 10.7, 11.5, 7.8
   * - output inverters 0.55 and 0.84
     - 149
     - 124
     - 196
     - 208
     - 11.3, 12.0, 8.2

The carry stage has two devices in series on each side. Its PMOS is kept at
the full width of one finger, because at 0.84 um the rising cob (CO falling)
slows by 28 ps and the worst sum edge by 27 ps. A narrower carry NMOS
balances CO but moves the worst sum edge from 212 to 219 ps, and a wider one
speeds the CO rise only. The sum stage has three devices in series. A 1.04 um
NMOS there leaves the worst edge at 212 ps and adds about 1 fF to every pin,
and 0.55 um slows the sum rise to 231 ps. Smaller output inverters gain 4 ps
on the worst edge at this load, but give S and CO less drive than
crow8_inv_1 into larger loads. The worst edge is a sum edge in every row,
because the sum stage waits for cob.

Layout
~~~~~~

The cell is 17 sites wide (8.16 um, 27.42 um²). Both diffusion rows follow
one Euler ordering, so every gate is a straight poly column over an NMOS and
a PMOS. From the left edge the gate columns carry cob, B, A, CI, A and B in
the carry stage, and B, A, CI, cob, A, CI and B in the sum stage, then sb.
The NMOS nodes between them are CO, VSS, n2, cob, n1, VSS and n1, then,
after the one diffusion break, VSS, n3, VSS, n3, sb, n4, n5, VSS and S. n2,
n4 and n5 are the uncontacted nodes of the series stacks. The PMOS row
repeats the order with VDD and p1 to p5. The output straps of CO and S sit
at the two ends of the cell.

The diffusion and poly need 7.73 um at least: the 14 columns at the
contacted and uncontacted gate pitches of the kit's rules, the break (Act.b),
the edge clearances, and 0.17 um more for the poly contact of the middle
device of the three-device stack (MN11 and MP11), whose neighbours are at the
uncontacted pitch. Of the 0.43 um that 17 sites leave above this floor,
0.08 um keeps the poly contacts of the two output inverters' gates clear of
the output straps, and 0.35 um widens the diffusion break so that S lands on
an access point at the right edge.

Inner nodes are contacted once, NMOS nodes at the bottom of their diffusion
and PMOS nodes at the top, so that three Metal1 lines can cross the cell
between them: B over the top of the NMOS row, CI over the bottom of the PMOS
row and A between the two rows of poly contacts. The poly contact of each
gate sits in the row that its input's line reaches without crossing another
line, and A steps between the two rows at its own columns. The inner nets
cob, sb, n1, n3, p1 and p3 are joined on Metal2, which keeps 0.36 um from
the top and bottom edges (Template chapter).

.. list-table:: Metal2 of crow8_fa28_1, an OBS in its LEF
   :header-rows: 1
   :widths: 14 30 56

   * - Net
     - Shape (um)
     - Router tracks taken
   * - cob
     - x 1.525 to 1.725 from y 0.36 to 3.00, with pads from x 1.475 to
       1.775 at its ends, and y 1.54 to 1.74 from x 0.515 to 5.95
     - the vertical track x = 1.68, the track x = 1.20 near the rails, and
       every vertical track from x = 0.24 to 6.00 where it would cross
       y 1.54 to 1.74
   * - sb
     - x 6.865 to 7.065 from y 0.36 to 3.00, with pads from x 6.815 to
       7.115 at its ends, and y 1.54 to 1.74 from x 6.865 to 7.645
     - the vertical track x = 6.96, and the tracks x = 7.44 and 7.92 where
       they would cross y 1.54 to 1.74
   * - n1, n3
     - y 0.36 to 0.56, x 1.985 to 3.305 and 4.375 to 5.695
     - vertical tracks from x = 1.68 to 3.60 and 4.08 to 6.00 near the
       bottom rail
   * - p1, p3
     - y 2.80 to 3.00, x 1.985 to 3.305 and 4.375 to 5.695
     - vertical tracks from x = 1.68 to 3.60 and 4.08 to 6.00 near the top
       rail

Of the 17 vertical Metal2 tracks over the cell, only x = 6.48 passes through
it, so a router crosses the cell on Metal4. A track is taken where a wire of
0.20 um on it would come within 0.21 um (M2.b) of the cell's Metal2. Every
pin keeps an access point whose Metal2 landing is clear of the cell's
Metal2.

.. list-table:: Access points of crow8_fa28_1 (um)
   :header-rows: 1
   :widths: 15 20 65

   * - Pin
     - Point
     - Pin shape
   * - A
     - (6.48, 1.26)
     - the line between the poly contact rows, widened to the landing near
       its right end
   * - B
     - (3.60, 0.84)
     - the line over the NMOS row, widened to the landing over the break
   * - CI
     - (4.08, 2.10)
     - the line over the PMOS row, which holds the landing along its length
   * - S
     - (7.92, 2.52)
     - the output strap at the right edge
   * - CO
     - (0.24, 2.52)
     - the output strap at the left edge

.. list-table:: Area per transistor
   :header-rows: 1
   :widths: 28 16 16 20 20

   * - Cell
     - Transistors
     - Area (um²)
     - Area per transistor (um²)
     - Source
   * - crow8_fa28_1
     - 28
     - 27.42
     - 0.979
     - 8.16 x 3.36, its LEF
   * - crow8_fa15_1
     - 15
     - 22.58
     - 1.505
     - 6.72 x 3.36, its LEF
   * - crow8_inv_1
     - 2
     - 4.84
     - 2.42
     - 1.44 x 3.36, its LEF
   * - sg13g2_inv_1
     - 2
     - 5.44
     - 2.72
     - 1.44 x 3.78, the kit's LEF

The areas are the PR boundaries of the LEF files, which signoff's lvs check
reports as the cells' area_um2.

Arcs
~~~~

The sum has four timing arcs from each input and the carry two, one for each
side state in which the input moves the output, 18 in all, each with its own
``when`` (Characterisation chapter). The sum from A is positive-unate when
B = CI and negative-unate otherwise. STA therefore has the least and the
greatest delay of every input, and tests/sta.test shows that OpenSTA's
minimum and maximum paths through the cell are the table entries of the
states that give them.

crow8_fatg_1
------------

crow8_fatg_1 is the 20-transistor transmission-gate full adder of *Design and
analysis of a low-power and low-area full adder circuit using 45 nm CMOS
technology* (sections 4.2 and 5.2). The paper's figure is not in its text,
so the table below is the project's reading of it. An inverter gives an =
!A. A transmission gate passes B to h when A = 0, and a gate-powered inverter
passes A (through its PMOS) or an (through its NMOS) when B selects them, so
h = A ^ B at full swing in every state. An inverter gives hn = !h, and
another cn = !CI. A transmission-gate multiplexer drives sn = h ? CI : cn,
and an output inverter restores S = !sn. A second multiplexer drives
CO = h ? CI : B, which is the majority because A = B whenever h = 0.

S is restored by an inverter. CO is driven only through a transmission gate,
from CI or from B, so an input drives the load on CO directly.

.. list-table:: crow8_fatg_1 pins
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - A, B
     - input
     - addend bits
   * - CI
     - input
     - carry in
   * - S
     - output
     - S = A ^ B ^ CI, from an inverter
   * - CO
     - output
     - CO = (A & B) | (A & CI) | (B & CI), through a transmission gate only
   * - VDD
     - inout
     - supply, rail on the top edge
   * - VSS
     - inout
     - ground, rail on the bottom edge

.. list-table:: crow8_fatg_1 transistors (L = 0.13 um, one finger each)
   :header-rows: 1
   :widths: 9 8 7 9 9 7 51

   * - Device
     - Type
     - Gate
     - Drain
     - Source
     - W (um)
     - Role
   * - MNa, MPa
     - nmos, pmos
     - A
     - an
     - VSS, VDD
     - 0.74, 1.12
     - inverter of A
   * - MNt
     - nmos
     - an
     - h
     - B
     - 0.74
     - transmission gate of the XOR, on when A = 0
   * - MPt
     - pmos
     - A
     - h
     - B
     - 1.12
     - transmission gate of the XOR, on when A = 0
   * - MNp
     - nmos
     - B
     - h
     - an
     - 0.74
     - gate-powered inverter, passes an when B = 1
   * - MPp
     - pmos
     - B
     - h
     - A
     - 1.12
     - gate-powered inverter, passes A when B = 0
   * - MNh, MPh
     - nmos, pmos
     - h
     - hn
     - VSS, VDD
     - 0.74, 1.12
     - inverter of h
   * - MNc, MPc
     - nmos, pmos
     - CI
     - cn
     - VSS, VDD
     - 0.74, 1.12
     - inverter of CI
   * - MNs1, MPs1
     - nmos, pmos
     - h, hn
     - sn
     - CI
     - 0.74, 1.12
     - sum multiplexer, passes CI when h = 1
   * - MNs2, MPs2
     - nmos, pmos
     - hn, h
     - sn
     - cn
     - 0.74, 1.12
     - sum multiplexer, passes cn when h = 0
   * - MNc1, MPc1
     - nmos, pmos
     - h, hn
     - CO
     - CI
     - 0.74, 1.12
     - carry multiplexer, passes CI when h = 1
   * - MNc2, MPc2
     - nmos, pmos
     - hn, h
     - CO
     - B
     - 0.74, 1.12
     - carry multiplexer, passes B when h = 0
   * - MNo, MPo
     - nmos, pmos
     - sn
     - S
     - VSS, VDD
     - 0.74, 1.12
     - output inverter of the sum

Pass-through pins
~~~~~~~~~~~~~~~~~

A pass-through pin is an input that reaches a node through a channel, or an
output that only a channel drives. The first two rows below are the pins
that char/cells.tcl lists with ``through``.

.. list-table:: Pass-through pins of crow8_fatg_1
   :header-rows: 1
   :widths: 15 30 55

   * - Pin
     - Reaches
     - Through
   * - B
     - CO when h = 0, and h when A = 0
     - MNc2 and MPc2, and MNt and MPt
   * - CI
     - CO and sn when h = 1
     - MNc1 and MPc1, and MNs1 and MPs1
   * - A
     - h when B = 0
     - MPp
   * - CO
     - driven only through MNc1 and MPc1 from CI, or MNc2 and MPc2 from B
     - a channel, with no restoring stage

An input that is tied to a node through an on gate also charges that node.
B and CI therefore charge CO's load, and the characteriser sets CO's
max_capacitance to 6 fF at both corners, the largest load at which the
capacitance of B and CI stays within the bar of signoff's arcs check
(Characterisation chapter, section Outputs driven through a channel).

.. list-table:: Capacitance of B and CI against the load on CO at typ_1p20V_25C, from ``make char`` (fF)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Load on CO
     - CI rise
     - CI fall
     - B rise
     - B fall
     - Verdict
   * - 0.5 (Liberty figure)
     - 18.09
     - 18.09
     - 19.14
     - 19.30
     - bar 1.35 times these
   * - 6
     - 23.59
     - 23.60
     - 21.18
     - 24.41
     - within the bar, the limit
   * - 8
     - 25.58
     - 25.60
     - 21.86
     - 26.29
     - CI past 24.42 and B past 26.06

In a block, CO must reach the next adder's CI, or any longer wire, through
crow8_buf_1, whose input with its wire stays well below 6 fF. A chain of CO
to CI without buffers would put several gates in series, an RC ladder whose
delay STA underestimates, because it charges each load through one gate. The
adder of block/adders4.v follows this rule (Block chapter).

.. list-table:: Input capacitance of crow8_fatg_1 in the Liberty files (fF, rise and fall)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - A
     - B
     - CI
   * - typ_1p20V_25C
     - 20.97, 10.46
     - 19.14, 19.30
     - 18.09, 18.10
   * - slow_1p08V_125C
     - 20.72, 9.85
     - 18.96, 19.29
     - 17.99, 17.99

The largest figure of each input is about six times that of crow8_inv_1's A
(3.2 fF), because an on gate ties it to h, whose load is the inverter of h
and four multiplexer gates, or to sn and CO. ``make char-check`` compares CI
when !A&B, where both of its multiplexer gates are on, with a hand sum of 65
terms of gate, overlap, junction and wiring capacitance on CI, sn and CO:
17.05 fF against the characterised 18.09 fF, a ratio of 1.06. Overlap
capacitance is 9.05 fF of the sum, wiring 4.57 fF, junctions 2.69 fF and
intrinsic gate 0.75 fF.

Node levels
~~~~~~~~~~~

``make levels`` ran qa/levels.tcl on the extracted cell at both corners,
with each node of every input state loaded in turn by 10 nA towards its
other rail (QA kit chapter). No node of crow8_fatg_1 is weak. The node
farthest from its rail at both corners is sn when A = B = 1 and CI = 0,
0.03 mV (0.003% of VDD) below VDD at typ_1p20V_25C and 0.05 mV (0.005%) at
slow_1p08V_125C. The transmission gates pass both levels, and the weak
passes of the gate-powered inverter (a low through MPp, a high through MNp)
coincide with a strong pass of the XOR's transmission gate.

Sizes
~~~~~

Every NMOS is 0.74 um and every PMOS 1.12 um wide, one finger of
crow8_inv_1, so the output inverter gives S the drive of crow8_inv_1. A
sizing run on the extracted netlist of the finished layout scaled the widths
of one group of devices in build/extracted/crow8_fatg_1.spice (diffusion
areas and perimeters with them, wiring unchanged) and ran one point of every
arc, a 40 ps slew into 3 fF, and the pin-capacitance runs, at
typ_1p20V_25C. The delays are the worst over the side states and inputs. As
for crow8_fa28_1, the run's script was not kept in the project.

.. list-table:: Sizing run of crow8_fatg_1 (16-site layout) at typ_1p20V_25C, 40 ps slew, 3 fF (ps, and pin capacitance in fF)
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Widths
     - S rise
     - S fall
     - CO rise
     - CO fall
     - Pin A, B, CI
   * - all at 0.74 and 1.12 um (chosen)
     - 213
     - 206
     - 140
     - 120
     - 21.0, 19.3, 18.1
   * - multiplexers x 1.5
     - 230
     - 213
     - 145
     - 128
     - 23.1, 23.5, 22.0
   * - multiplexers x 0.75
     - 207
     - 206
     - 139
     - 117
     - 19.9, 17.4, 16.2
   * - XOR's four devices x 1.5
     - 209
     - 200
     - 135
     - 115
     - 24.0, 21.4, 18.1

The worst edge is a sum edge, which waits for h, and the multiplexer gates
are most of h's load. Wider multiplexers therefore slow every edge and add
4 fF to B and CI. Narrower ones gain 6 ps on the sum and 2 fF on B and CI at
this load, and a wider XOR gains 4 ps at the cost of 3 fF on A. The sizes of
crow8_inv_1 were kept because each gain is below 3% of the worst edge. The
narrower multiplexer is the first change to try in a later drive of the
cell, where the smaller input capacitance would weigh more.

Layout
~~~~~~

The cell is 17 sites wide (8.16 um, 27.42 um²). Its layout is written by
cells/crow8_fatg_1/crow8_fatg_1.py, which also writes the schematic, and
signoff's [[rebuilt]] holds the committed crow8_fatg_1.mag and
crow8_fatg_1.sch equal to a fresh run of it.

From the left edge the gate columns carry sn (output inverter), A (inverter
of A), B (MNp, MPp), an and A (MNt, MPt), then the four multiplexer columns,
CI (inverter of CI) and h (inverter of h). The diffusion nodes between them
are S, VSS, an, h, B, CO, CI, sn, cn, VSS and hn. Both rows follow this order
except at an, where the PMOS row breaks between an and the A source of MPp.
The XOR's transmission gate and the four multiplexer columns have a
different signal on their NMOS and PMOS gates, so their poly is split between
the diffusion rows. Under the multiplexer, one poly piece joins the four
hn gates as a U (the NMOS of the first and last column, the PMOS of the two
middle ones), and another joins the two h NMOS gates of the middle columns.
The PMOS h gates of the outer columns are contacted on their own.

The diffusion and poly of this order need 6.12 um: ten contacted gate
pitches, the one break (Act.b) and the edge clearances, so 13 sites would
hold the devices. The wiring sets the width. Every gate needs its poly
contact between the diffusion rows, with Metal1 clear of the straps beside
it, and the nets an, A, B and sn cross the XOR columns on Metal2. The columns
are therefore spread: 0.11 um beside the sn contact of the first column,
0.07 um at the rail contact after it, 0.33 um for the Via1 stacks of A and B
beside the straps of an and h and beside each other, 0.15 um where the XOR's
two gate contacts
carry stacked vias, 0.21 um so that the Metal2 rows of an, A and sn end
0.21 um (M2.b) short of the Metal2 of B at its diffusion node, 0.22 um for
the legs of the U, which keep Gat.b (0.18 um) to the other poly contacts,
0.10 um for the sn tap at its diffusion node, and 0.26 um where h drops from
its Metal1 row to the inverter of h beside the CI line. A further 0.24 um
before the U's last column puts the landing of CI on an access point between
the PMOS contacts of sn and cn. These add 1.68 um to the 6.12 um, and 17
sites leave 0.36 um to spare.

Diffusion nodes that other nets must cross (B, CO, CI, sn and cn) are joined
between the rows on Metal2 from their NMOS to their PMOS contact, so the
Metal1 between the rows is free for the gate nets: h on a row above the
poly contacts, hn and sn on a row below them, and CI on a row over the PMOS
diffusion. Different nets keep their Via1 at least 0.22 um apart, because
Magic merges cuts closer than that when it reads the GDS, which shorted an
to A and an to sn in the first extraction.

.. list-table:: Metal2 of crow8_fatg_1 (um)
   :header-rows: 1
   :widths: 12 10 40 38

   * - Net
     - In the LEF
     - Shape
     - Router tracks taken
   * - A
     - port
     - y 1.59 to 1.79, x 1.05 to 3.36
     - x = 1.20 to 3.60 where they would cross it
   * - B
     - port
     - x 3.57 to 3.77 from y 0.36 to 3.00 with end pads, and y 2.00 to 2.20
       from x 2.29 to 3.77
     - x = 3.60 and 4.08, and x = 2.16 to 3.12 where they would cross
       y 2.00 to 2.20
   * - CO
     - port
     - x 4.135 to 4.335 from y 0.36 to 3.00, with end pads
     - x = 4.08 and 4.56
   * - CI
     - port
     - x 4.70 to 4.90 from y 0.36 to 3.00, with end pads
     - x = 4.56 and 5.04
   * - an
     - OBS
     - y 1.16 to 1.36, x 1.415 to 3.36
     - x = 1.20 to 3.60 where they would cross it
   * - sn
     - OBS
     - y 0.73 to 0.95, x 0.47 to 3.36, and x 5.265 to 5.465 from y 0.36 to
       3.00 with end pads
     - x = 0.24 to 3.60 where they would cross y 0.73 to 0.95, and x = 5.04
       and 5.52
   * - cn
     - OBS
     - x 6.335 to 6.535 from y 0.36 to 3.00, with end pads
     - x = 6.24 and 6.72

Of the 17 vertical Metal2 tracks over the cell, x = 6.96, 7.44 and 7.92 pass
through it, so a router crosses the rest of the cell on Metal4. A track is
taken where a wire of 0.20 um on it would come within 0.21 um (M2.b) of the
cell's Metal2. The Metal2 of A, B, CO and CI is part of their ports, so the
router may also reach those pins on Metal2.

.. list-table:: Access points of crow8_fatg_1 (um)
   :header-rows: 1
   :widths: 15 20 65

   * - Pin
     - Point
     - Pin shape
   * - A
     - (2.16, 1.26)
     - the strap at the A source of MPp, run down to the landing
   * - B
     - (3.60, 2.52)
     - the PMOS contact of B, with the landing below it
   * - CI
     - (6.00, 2.52)
     - the CI line over the PMOS diffusion, widened to the landing
   * - S
     - (0.24, 1.68)
     - the output strap at the left edge
   * - CO
     - (4.08, 2.52)
     - the PMOS contact of CO, with the landing below it

.. list-table:: Area per transistor of the adders
   :header-rows: 1
   :widths: 28 16 16 20 20

   * - Cell
     - Transistors
     - Area (um²)
     - Area per transistor (um²)
     - Source
   * - crow8_fatg_1
     - 20
     - 27.42
     - 1.371
     - 8.16 x 3.36, its LEF
   * - crow8_fa28_1
     - 28
     - 27.42
     - 0.979
     - 8.16 x 3.36, its LEF
   * - crow8_fa15_1
     - 15
     - 22.58
     - 1.505
     - 6.72 x 3.36, its LEF

Arcs
~~~~

The cell has 18 timing arcs, one for each side state in which an input moves
an output, as crow8_fa28_1 has. The arcs from CI and B to CO pass through a
transmission gate, so their output slew follows the input slew (1.5 ns in,
about 1.5 ns out at the largest slew of the table).

crow8_fa15_1
------------

crow8_fa15_1 is the proposed 15-transistor full adder of *Design and
analysis of a low-power and low-area full adder circuit using 45 nm CMOS
technology* (section 4.5). The paper's figure is not in its text, so the
table below is the project's reading of the section. The XOR node
X = A ^ B comes from five devices: an inverter gives bn = !B, a GDI cell on
A passes B through its PMOS when A = 0 and bn through its NMOS when A = 1,
and one PMOS passes A to X when B = 0, which restores the high of A = 1,
B = 0. An inverter gives xn = !X. A GDI cell on CI passes xn through its
PMOS when CI = 0 and X through its NMOS when CI = 1, so sn = !(X ^ CI), and
an output inverter restores S = !sn. Two transmission gates drive
CO = X ? CI : A, which is the majority because A = B whenever X = 0.

Some nodes carry a reduced level by design, and the paper's topology is kept.
When A = B = 0, X is pulled low only through two PMOS, and sn takes a low
through a lone PMOS or a high through a lone NMOS in five input states
(Node levels below). S is restored by an inverter. CO is driven only through
a transmission gate, from CI or from A, so an input drives the load on CO
directly.

.. list-table:: crow8_fa15_1 pins
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - A, B
     - input
     - addend bits
   * - CI
     - input
     - carry in
   * - S
     - output
     - S = A ^ B ^ CI, from an inverter
   * - CO
     - output
     - CO = (A & B) | (A & CI) | (B & CI), through a transmission gate only
   * - VDD
     - inout
     - supply, rail on the top edge
   * - VSS
     - inout
     - ground, rail on the bottom edge

.. list-table:: crow8_fa15_1 transistors (L = 0.13 um, one finger each)
   :header-rows: 1
   :widths: 9 8 7 9 9 7 51

   * - Device
     - Type
     - Gate
     - Drain
     - Source
     - W (um)
     - Role
   * - MNb, MPb
     - nmos, pmos
     - B
     - bn
     - VSS, VDD
     - 0.74, 1.12
     - inverter of B
   * - MPx
     - pmos
     - A
     - X
     - B
     - 1.12
     - GDI cell on A, passes B when A = 0 (a weak low when B = 0)
   * - MNx
     - nmos
     - A
     - X
     - bn
     - 0.74
     - GDI cell on A, passes bn when A = 1
   * - MPp
     - pmos
     - B
     - X
     - A
     - 1.12
     - passes A when B = 0, the strong high of A = 1, B = 0 (a weak low
       when A = 0)
   * - MNi, MPi
     - nmos, pmos
     - X
     - xn
     - VSS, VDD
     - 0.74, 1.12
     - inverter of X
   * - MPs
     - pmos
     - CI
     - sn
     - xn
     - 1.12
     - GDI cell on CI, passes xn when CI = 0 (a weak low when xn = 0)
   * - MNs
     - nmos
     - CI
     - sn
     - X
     - 0.74
     - GDI cell on CI, passes X when CI = 1 (a weak high when X = 1)
   * - MNo, MPo
     - nmos, pmos
     - sn
     - S
     - VSS, VDD
     - 0.74, 1.12
     - output inverter of the sum
   * - MNc1, MPc1
     - nmos, pmos
     - X, xn
     - CO
     - CI
     - 0.74, 1.12
     - carry transmission gate, passes CI when X = 1
   * - MNc2, MPc2
     - nmos, pmos
     - xn, X
     - CO
     - A
     - 0.74, 1.12
     - carry transmission gate, passes A when X = 0

Node levels
~~~~~~~~~~~

``make levels`` ran qa/levels.tcl on the extracted cell at both corners.
Each node of every input state is loaded in turn by 10 nA towards its
other rail (DR3), and a node that settles more than 10% of VDD from its own
rail is weak. For every weak node the same run also steps each input into
the node's state from the other level, with a 40 ps slew and 3 fF on S and
CO, and reads the node 2 ns after the input's 50% point. The table gives the
edge that leaves the node farthest from its rail. S, CO, bn and xn are
strong in every state, and the nodes below are weak in exactly the states
listed.

.. list-table:: Weak nodes of crow8_fa15_1, from ``make levels`` (V; VDD is 1.2 V at typ_1p20V_25C and 1.08 V at slow_1p08V_125C)
   :header-rows: 1
   :widths: 8 14 8 13 14 13 14 16

   * - Node
     - State
     - Rail
     - typ, 10 nA
     - typ, 2 ns after
     - slow, 10 nA
     - slow, 2 ns after
     - Edge
   * - X
     - !A & !B & !CI
     - low
     - 0.339
     - 0.443
     - 0.286
     - 0.451
     - A falling
   * - X
     - !A & !B & CI
     - low
     - 0.339
     - 0.457
     - 0.287
     - 0.469
     - CI rising
   * - sn
     - !A & !B & CI
     - low
     - 0.339
     - 0.458
     - 0.287
     - 0.483
     - CI rising
   * - sn
     - !A & B & !CI
     - low
     - 0.360
     - 0.448
     - 0.312
     - 0.443
     - A falling
   * - sn
     - A & !B & !CI
     - low
     - 0.360
     - 0.448
     - 0.312
     - 0.442
     - B falling
   * - sn
     - !A & B & CI
     - high
     - 0.841
     - 0.757
     - 0.759
     - 0.640
     - A falling
   * - sn
     - A & !B & CI
     - high
     - 0.841
     - 0.757
     - 0.759
     - 0.640
     - B falling

With no test current the same nodes sit 0.10 to 0.18 V from their rail, 9%
to 17% of VDD, on both sides of the 10% line, which is why an operating point
alone does not decide them.
After an edge they are farther still, up to 41% of VDD at the slow corner, and
they creep towards their DC level over hundreds of nanoseconds. Where X is
low and CI = 1, sn follows X through MNs, so S sees the weak low of X at its
inverter's input. The worst sum edge of the cell is CI rising with A = B = 0
for that reason (Sizes below).

Pass-through pins
~~~~~~~~~~~~~~~~~

.. list-table:: Pass-through pins of crow8_fa15_1
   :header-rows: 1
   :widths: 15 30 55

   * - Pin
     - Reaches
     - Through
   * - A
     - CO when X = 0, and X when B = 0
     - MNc2 and MPc2, and MPp
   * - CI
     - CO when X = 1
     - MNc1 and MPc1
   * - B
     - X when A = 0
     - MPx
   * - CO
     - driven only through MNc1 and MPc1 from CI, or MNc2 and MPc2 from A
     - a channel, with no restoring stage

A and CI, the pins that char/cells.tcl lists with ``through``, charge CO's
load. The fall capacitance of CI is small with CO unloaded (7.44 fF), and
each femtofarad on CO adds about one to it, so the characteriser sets CO's
max_capacitance to 3 fF at both corners, the largest load of its through run
at which every through input stays within signoff's bar of 1.35 times its
Liberty figure.

.. list-table:: Capacitance of A and CI against the load on CO at typ_1p20V_25C, from the through run (fF)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Load on CO
     - CI rise
     - CI fall
     - A rise
     - A fall
     - Verdict
   * - 0.5 (Liberty figure)
     - 16.41
     - 7.44
     - 16.58
     - 25.69
     - bar 1.35 times these
   * - 3
     - 16.62
     - 9.94
     - 17.34
     - 27.99
     - within the bar, the limit
   * - 3.5
     - 16.67
     - 10.44
     - 17.51
     - 28.46
     - CI fall past 10.05

One crow8_buf_1 input (2.94 fF) with its wire already comes to about 3 fF,
so the CO of crow8_fa15_1 in a block drives a buffer placed next to it and
nothing else. In block/adders4.v the loads on CO are just above the limit
(Block chapter), which is a listed miss.

.. list-table:: Input capacitance of crow8_fa15_1 in the Liberty files (fF, rise and fall)
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - A
     - B
     - CI
   * - typ_1p20V_25C
     - 16.58, 25.64
     - 14.93, 10.58
     - 16.37, 7.44
   * - slow_1p08V_125C
     - 16.45, 23.42
     - 14.46, 10.05
     - 14.39, 7.47

The largest figure of A is about eight times that of crow8_inv_1's A, because
A drives the gates of MNx and MPx, the source of MPp and, through the carry
transmission gate, CO. ``make char-check`` compares CI when !A&B, where X = 1
and MNc1 and MPc1 tie CI to CO, with a hand sum of the gate, overlap,
junction and wiring capacitance on CI and on the nets that an on channel
ties to it: 6.72 fF against the characterised 7.44 fF at typ_1p20V_25C, a
ratio of 1.11. sn moves with CI in that state as well, but only because CI
drives the gates of the GDI pair that feeds sn, so sn's charge comes from X
and xn, not from CI, and the sum leaves it out.

Sizes
~~~~~

Every NMOS is 0.74 um and every PMOS 1.12 um wide, one finger each, so
each PMOS fills the row's PMOS gate window and a wider one takes a second
finger.

``make fa15-sizing`` runs char/sizing.tcl on build/extracted/crow8_fa15_1.spice
with the variants of cells/crow8_fa15_1/variants.tcl. A variant gives named
devices a new width on their extracted lines (diffusion areas and perimeters
with it, wiring unchanged), moves a channel to another net, or adds a device.
Every single-input edge of every arc is run at 10 ps and at 500 ps slew into
0.5 fF, from the operating point of its state and after each of the seven
other vectors held 2 ns and held signoff's step (5.27 ns at typ_1p20V_25C,
11.1 ns at slow_1p08V_125C), 1080 edges a corner. char/shoulder.tcl reads
each output in steps of 1% of VDD from 10% to 90% of its swing. A step
inside 40% to 60% of VDD that takes more than ten times the fastest step of
the same edge is a shoulder. The end share is the output's level, as a share
of its swing, 2 ns after the input's 50% point, the vector of the adder
bench. The table is from reports/fa15_sizing.md, which
``make fa15-sizing FA15_SIZING_JOBS=7`` wrote from the extracted cell of
commit 6248711. Sites of a variant that is not drawn are those of its P row:
a second finger of MPx and of MPp takes two more gate and two more diffusion
columns, 1.02 um, which is three more sites on this row.

.. list-table:: Sizing variants of crow8_fa15_1, from ``make fa15-sizing``
   :header-rows: 1
   :widths: 34 8 9 15 14 20

   * - Variant
     - Devices
     - Sites
     - Shoulders, typ and slow (of 1080)
     - Least end share, slow
     - Widest delay spread over starts, typ and slow (ps)
   * - as drawn (kept)
     - 15
     - 14
     - 27, 26
     - 0.586
     - 667, 1489
   * - MPx and MPp at 1.96 um, two fingers
     - 15
     - 17
     - 42, 27
     - 0.958
     - 553, 1204
   * - MPx and MPp at 2.24 um, two fingers
     - 15
     - 17
     - 42, 42
     - 0.973
     - 531, 1147
   * - MPx at 2.24 um, two fingers
     - 15
     - 16
     - 43, 41
     - 0.912
     - 582, 1276
   * - MNi at 1.0 um, MPi at 0.56 um
     - 15
     - 14
     - 27, 22
     - 0.064
     - 610, 1371
   * - MNo at 0.5 um
     - 15
     - 14
     - 28, 26
     - 0.823
     - 632, 1396
   * - MNc2 at 0.4 um
     - 15
     - 14
     - 43, 23
     - 0.590
     - 668, 1490
   * - MNp added: NMOS from X to A, gate bn
     - 16
     - not drawn
     - 15, 30
     - 0.981
     - 127, 323
   * - CO from the rails when X = 0: MNc2 to VSS through MNk, MPc2 to VDD through MPg, gates bn
     - 17
     - not drawn
     - 1, 0
     - 0.606
     - 667, 1488
   * - both changes above
     - 18
     - not drawn
     - 12, 0
     - 0.981
     - 127, 323

Every shoulder of the drawn cell is on CO when A rises with !B&CI, at both
corners and in most of the 15 starts. X starts from its weak low and rises
only once A passes a PMOS threshold, so MPc2 stays off, and CO follows A
through MNc2 alone. CO then stops a threshold below VDD, 0.48 to 0.64 V at
slow_1p08V_125C and 0.59 to 0.71 V at typ_1p20V_25C, until xn falls and MPc1
passes CI. That level lies on the 50% line at both corners, so the crossing
hangs on how far X and xn had come. No width moves it out of the band: the
seven variants that keep 15 devices have 22 to 43 shoulders at each corner.

What the sites would buy is the end of S at slow_1p08V_125C. MPx and MPp in
two fingers, three sites more, bring the least end share from 0.586 to 0.958
or 0.973, and narrow the widest spread at slow from 1489 ps to 1204 and
1147 ps. The shoulders stay, and the cell would be 17 sites, the width of
crow8_fatg_1, whose nodes are all strong. A second finger on MPx alone, two
sites more, brings the share to 0.912. Narrower devices cost no site but help
nothing: MNi at 1.0 um with MPi at 0.56 um leaves CO or S without a 50% crossing in
27 edges at slow, and MNo at 0.5 um leaves S unsettled in 10. The cell
therefore keeps the paper's 15 devices at 14 sites, the least area of the
adders, and its misses stand in signoff/pending.

The variants that are not drawn show what a faster cell would take. An NMOS
from X to A gated by bn (MNp) restores the low of X, so S settles (0.981) and
the widest spread falls to 127 ps at typ_1p20V_25C and 323 ps at
slow_1p08V_125C, but CO still follows A through MNc2 (30 shoulders at slow).
Driving CO from the rails when X = 0, through MNk to VSS and MPg to VDD both
gated by bn instead of passing A, removes every shoulder at slow and leaves
one at typ_1p20V_25C, on CO rising from B at 0.714 V. With MNp as well, the
edges at typ_1p20V_25C gain a shoulder where CO follows X through MNc1 before
xn opens MPc1 (12 edges, the largest step at 0.498 V). These are starting points for the
full-swing variant, which is a separate cell.

The slowest start of CO rising from A when !B&CI at slow_1p08V_125C, 500 ps
and 0.5 fF, is 254.7 ps after A&!B&!CI held 2 ns in this run, and the
characteriser's table gives 257.3 ps at that point, 1% apart.

Slow transistors below 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On slow transistors at the slow corner's supply (ss, 1.08 V) the cell is
slowest cold, not at 125 C, so its slow_1p08V_125C Liberty does not bound it
below 125 C. When A = B = 0, X falls through MPx and MPp only to about the
PMOS threshold, which rises as the temperature falls, and the subthreshold
current that takes it further falls steeply. MNs hands that level on to sn,
and the inverters of X and sn read it near their switching points.

The bench fa15_cold (benches/fa15_cold.sp, written by
benches/fa15_cold.tcl from block/adders4.v) runs six sum arcs of the
extracted cell. Each edge starts from the operating point of the vector
before it, with a straight input ramp of slew / 0.6 and 0.5 fF on CO. The
share of the bar is the delay over the wider of 1.05 times the
slow_1p08V_125C table entry and the entry plus 2 ps, which is signoff's bar
on an arc. The same deck holds the cell's adder of block/adders4.v as the
block's SDC sees it: crow8_buf_1 driving every input port, inputs launched
0.4 ns after the edge of the 4.5 ns clock, 5 fF on every output port, 1 fF
of wire on every net, and the outputs read 0.4 ns before the next edge, over
41 vectors (205 output bits). signoff's spec check runs it at
slow_1p08V_125C at 125, 25 and -40 C. The figures below are from
``make fa15-cold`` on the tree of commit f91c868.

.. list-table:: crow8_fa15_1 on ss transistors at 1.08 V against its slow_1p08V_125C table, from ``make fa15-cold``
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - Arc, slew and load on S
     - Table (ps)
     - 125 C (ps, share)
     - 25 C (ps, share)
     - -40 C (ps, share)
   * - CI to S rising, !A&!B, 0.04 ns, 0.5 fF
     - 1793.7
     - 1363.0, 0.72
     - 5312.1, 2.82
     - 24765.0, 13.15
   * - CI to S rising, !A&!B, 0.15 ns, 10 fF
     - 2155.0
     - 1701.5, 0.75
     - 5827.4, 2.58
     - 25265.6, 11.17
   * - A to S falling, !B&!CI, 0.04 ns, 0.5 fF
     - 1140.4
     - 1141.0, 0.95
     - 3180.0, 2.66
     - 8865.4, 7.40
   * - A to S rising, !B&!CI, 0.04 ns, 0.5 fF
     - 633.0
     - 618.5, 0.93
     - 1596.7, 2.40
     - 4939.5, 7.43
   * - B to S falling, !A&!CI, 0.04 ns, 0.5 fF
     - 1151.5
     - 1105.4, 0.91
     - 3045.2, 2.52
     - 8400.6, 6.95
   * - B to S rising, !A&!CI, 0.04 ns, 0.5 fF
     - 651.6
     - 625.9, 0.93
     - 1603.3, 2.34
     - 4944.7, 7.23
   * - X 2 ns after A falls to 000 (V)
     -
     - 0.451
     - 0.509
     - 0.540
   * - Adder bits wrong at the capture (of 205)
     -
     - 0
     - 5
     - 49

Every arc lies within the bar at 125 C, and every arc is 2.3 to 2.8 times
the bar at 25 C and 6.9 to 13.1 times at -40 C. The adder gives wrong sums at
its SDC capture at 25 and -40 C, while OpenSTA on the slow_1p08V_125C Liberty
gives the routed block 0.537 ns of setup slack (reports/block.md). These rows stand
in signoff/pending as unmet.

Layout
~~~~~~

The cell is 14 sites wide (6.72 um, 22.58 um²). Its layout is written by
cells/crow8_fa15_1/crow8_fa15_1.py, which also writes the schematic, and
signoff's [[rebuilt]] holds the committed crow8_fa15_1.mag and
crow8_fa15_1.sch equal to a fresh run of it. The shapes, Via1 stacks and
the writers of the .mag and .sch files are in flow/cellgen.py, which the
generator of crow8_fatg_1 uses as well.

From the left edge the gate columns carry sn (output inverter), B (inverter
of B), A (MNx, MPx), CI on the NMOS and B on the PMOS (MNs, MPp), X (MNc1,
MPc2), xn (MNc2, MPc1), CI on the PMOS only (MPs) and X (inverter of X).
The NMOS row has the diffusion nodes S, VSS, bn, X and sn, a break, CI, CO
and A, then xn and VSS. The PMOS row has S, VDD and bn, a break, B, X, A, CO
and CI, a break, then sn, xn and VDD. Each row has two breaks (Act.b),
because three strips is the least that covers each row's devices. The NMOS
row's break lies under the PMOS node A, and the second gap of the NMOS row
lies under the PMOS-only gate of MPs, so neither adds a column.

The diffusion and poly of this order need 6.12 um: eight gate columns at
the least contacted pitch, the three breaks and the edge clearances, which
is 12.75 sites. The wiring adds 0.575 um. The first gate column stands
0.085 um farther from the output strap, so that the Metal1 of sn can rise
beside it. The column of X stands 0.26 um farther from the gate of A: 0.15
um for the Via1 pad of X, grown to the minimum Metal1 area (M1.d), beside
the Metal1 of A, and 0.11 um to put the Metal2 of X on the track x = 2.64,
where it takes that track only and leaves x = 2.16 free for A and B. The
split column and the column after it add 0.07 and 0.045 um so that the Via1
pads of X and sn clear its two gate contacts, and the column of xn and the
last gate column add 0.005 and 0.11 um for the Via1 pads of xn beside the
gate contacts of CI and X. 14 sites leave 0.025 um to spare.

Between and over the diffusion rows the cell routes on seven Metal1 rows:
two over the NMOS diffusion, the two gate-contact levels and three over the
PMOS diffusion. A diffusion contact sits on whichever row of its column is
free. A runs on the lower NMOS row, CI on the lower contact level, B and xn
on the upper one, X on the lowest PMOS row and sn on the middle one. Seven
nodes are joined to their row or to the other diffusion row on Metal2: bn,
X, sn, A, CO, CI and xn. Gate contacts have their Metal1 endcap along x
where contacts on the rows above and below leave no room for it along y.

.. list-table:: Metal2 of crow8_fa15_1 (um)
   :header-rows: 1
   :widths: 12 10 40 38

   * - Net
     - In the LEF
     - Shape
     - Router tracks taken
   * - A
     - port
     - x 3.675 to 3.875 from y 0.36 to 3.00, with end pads
     - x = 3.60 and 4.08
   * - CO
     - port
     - x 4.185 to 4.385 from y 0.73 to 3.00, with end pads
     - x = 4.08 and 4.56
   * - CI
     - port
     - x 4.695 to 4.895 from y 1.13 to 3.00, with end pads
     - x = 4.56 and 5.04
   * - bn
     - OBS
     - x 1.26 to 1.46 from y 0.36 to 3.00, with end pads
     - x = 1.20 and 1.68
   * - X
     - OBS
     - x 2.54 to 2.74 from y 0.73 to 2.20, with end pads
     - x = 2.64
   * - sn
     - OBS
     - x 3.165 to 3.365 from y 0.73 to 2.565, with end pads
     - x = 3.12 and 3.60
   * - xn
     - OBS
     - x 5.72 to 5.92 from y 0.73 to 2.565, with end pads
     - x = 5.52 and 6.00

Of the 14 vertical Metal2 tracks over the cell, x = 0.24, 0.72, 2.16 and
6.48 pass through it. A track is taken where a wire of 0.20 um on it would
come within 0.21 um (M2.b) of the cell's Metal2.

.. list-table:: Access points of crow8_fa15_1 (um)
   :header-rows: 1
   :widths: 15 20 65

   * - Pin
     - Point
     - Pin shape
   * - A
     - (2.16, 1.26)
     - the gate contact of MNx and MPx, widened to the landing
   * - B
     - (2.16, 1.68)
     - B's row on the upper gate-contact level, widened to the landing
   * - CI
     - (5.04, 1.26)
     - CI's row on the lower gate-contact level, widened to the landing
   * - S
     - (0.24, 0.84)
     - the output strap at the left edge
   * - CO
     - (4.56, 0.84)
     - the Metal1 of CO's NMOS contact, run out to the landing

A and B share the free track x = 2.16, A from below and B from above. The
Metal2 of A, CO and CI is part of their ports, so the router may also reach
those pins on Metal2.

Arcs
~~~~

The cell has 18 timing arcs, one for each side state in which an input moves
an output, as the other adders have. Because its nodes X and sn are weak, the
characteriser starts each table point after the slowest preceding vector as
well as from the operating point and keeps the greater delay
(Characterisation chapter, section Preceding vectors). About three quarters
of the delay entries come from a history start.

crow8_tap
---------

crow8_tap ties the NWell to VDD through an ntap1 and the substrate to VSS
through a ptap1. It is placed as the endcap at both ends of every row and
inside the rows by ``tapcell``, at the distance that the Template chapter
gives. LVS takes both ties as wires. The tap has no signal pins.

.. list-table:: crow8_tap pins
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - VDD
     - inout
     - supply, rail on the top edge, tied to the NWell
   * - VSS
     - inout
     - ground, rail on the bottom edge, tied to the substrate

.. list-table:: crow8_tap devices
   :header-rows: 1
   :widths: 15 20 25 40

   * - Device
     - Model
     - Connects
     - Role
   * - Rwell
     - ntap1, 0.54 x 0.64 um
     - NWell to VDD
     - biases the NWell, and so every PMOS bulk of the row, at VDD
   * - Rsub
     - ptap1, 0.54 x 0.64 um
     - substrate to VSS
     - biases the substrate, and so every NMOS bulk of the row, at VSS

crow8_fill_1 and crow8_fill_2
-----------------------------

crow8_fill_1 and crow8_fill_2 fill gaps of one and two sites in a row. They
contain no devices and carry the rails and the NWell and pSD bands across the
gap, so the wells and implants of a row stay continuous.

.. list-table:: crow8_fill_1 and crow8_fill_2 pins
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - VDD
     - inout
     - supply, rail on the top edge
   * - VSS
     - inout
     - ground, rail on the bottom edge

Cells not built yet
-------------------

The cells below complete the first release.

.. list-table:: Cells not built yet
   :header-rows: 1
   :widths: 20 30 50

   * - Cell
     - Function
     - Style
   * - crow8_xor2gdi_1
     - X = A ^ B, reduced swing
     - five-transistor GDI cell on A with B and !B, and one PMOS pass for
       A = 1, B = 0
   * - crow8_dcarry_1
     - CO = CLK & maj(A, B, CI)
     - footed domino with precharge, keeper and output inverter

crow8_dcarry_1
~~~~~~~~~~~~~~

crow8_dcarry_1 holds state. Once its node has discharged in evaluate, CO
stays high until CLK falls, even if an input falls in the meantime. The
Liberty file marks the cell dont_use, so synthesis never maps logic onto it,
and the block instantiates it by name. Falling A, B and CI carry a
non-sequential setup check to CLK rising and a non-sequential hold check to
CLK falling. The Verilog model holds CO high until CLK falls.

Every multi-state arc of the cell is written as one timing arc per side
state, each with its own ``when``, so STA has both the least and the greatest
delay.
