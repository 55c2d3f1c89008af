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

The cells are not characterised yet, so this chapter gives no timing,
capacitance or power figures.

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

The cells below complete the first release. The figures of *Design and
analysis of a low-power and low-area full adder circuit using 45 nm CMOS
technology* are not in its text, so the three adders are the project's
reading of the sections named.

.. list-table:: Cells not built yet
   :header-rows: 1
   :widths: 20 30 50

   * - Cell
     - Function
     - Style
   * - crow8_fa28_1
     - full adder (S, CO)
     - 28-transistor mirror adder (section 4.1 of the paper)
   * - crow8_fatg_1
     - full adder (S, CO)
     - 20-transistor transmission-gate adder (section 4.2 of the paper)
   * - crow8_fa15_1
     - full adder (S, CO)
     - 15 transistors, 5T GDI/PTL XOR, GDI sum with a restoring inverter,
       transmission-gate carry (section 4.5 of the paper)
   * - crow8_xor2gdi_1
     - X = A ^ B, reduced swing
     - five-transistor GDI cell on A with B and !B, and one PMOS pass for
       A = 1, B = 0
   * - crow8_dcarry_1
     - CO = CLK & maj(A, B, CI)
     - footed domino with precharge, keeper and output inverter

crow8_fa15_1
~~~~~~~~~~~~

The carry of crow8_fa15_1 is CI or A passed through a transmission gate with
no restoring stage. In a block, CO must reach the next pass-gate input only
through crow8_buf_1, because transmission gates in series have a delay that
grows with their number while STA charges the load through the last gate
only. The Liberty file sets the max_capacitance of CO to the load at which
pin capacitance is taken. The STA delay of one routed carry path is compared
with ngspice.

Every multi-state arc of the cell, such as A to CO, is written as one timing
arc per side state, each with its own ``when``, so STA has both the least and
the greatest delay.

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
