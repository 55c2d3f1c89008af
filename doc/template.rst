Template
========

Every crow8 cell is drawn on one template, so that any two cells abut in any
order and flip and every signal pin lies on the router's tracks. The numbers
below are the template. The scripts read them from flow/crow8.template, which
holds each value once, and this chapter gives the rule that sets each one.
Lengths are in um and lie on the kit's 0.005 um grid.

Site and rows
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Item
     - Value
     - Set by
   * - Site
     - crow8Site, 0.48 x 3.36, CLASS CORE, SYMMETRY Y
     - eight horizontal tracks of 0.42 and one vertical track per site
   * - Rows
     - abutted with alternate flip (MX), sharing rails
     - every cell's LEF has SYMMETRY X Y, so cells and taps can be placed
       in flipped rows
   * - Cell width
     - a whole number of sites, PR boundary (189/4) equal to the LEF SIZE
     - flow/lef.tcl refuses any other SIZE
   * - Horizontal tracks (Metal1, Metal3, Metal5)
     - pitch 0.42, y = 0.42 j from the row's bottom edge
     - row height / 8
   * - Vertical tracks (Metal2, Metal4)
     - pitch 0.48, x = 0.24 + 0.48 i from the cell's left edge
     - site centres
   * - Pin access point
     - (0.24 + 0.48 i, 0.42 j) with 2 <= j <= 6
     - tracks 1 and 7 are too close to the rails for a Via1 landing
   * - Pin on track
     - every signal pin's Metal1 contains a 0.29 x 0.21 Via1 landing (long
       side in x) centred on an access point
     - Via1 of 0.19 (V1.a) with the Metal1 endcap enclosure of 0.05 (V1.c1)
       in x and 0.01 (V1.c) in y

Rails
-----

The rails are Metal1, 0.28 wide, centred on the cell's bottom edge (VSS) and
top edge (VDD) over the full cell width, so two flipped rows share one rail.
Metal1 wider than 0.30 with a parallel run over 1 um needs 0.22 of spacing
(M1.e), so the rails stay below that width. A landing on track 1 or 7 would
sit 0.175 from a rail, below the 0.18 of M1.b, so tracks 1 and 7 carry wiring
inside a cell only.

Wells and implants
------------------

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Item
     - Value
     - Set by
   * - NWell band
     - y from 1.62 to 3.67, x from -0.31 to W + 0.31, in every cell
     - NW.c and NW.d (0.31) from the gate windows, and a band that overlaps
       its neighbours' so that the wells merge
   * - pSD band
     - y from 1.62 to 3.36, x from -0.18 to W + 0.18, in every cell
     - pSD.i (0.30) around the PMOS gate window, pSD.c (0.18) around P+
       Activ
   * - pSD opening of the tap
     - the ntap Activ grown by 0.03, with at least 0.31 of band around it
     - pSD.d1 (0.03) and pSD.a and pSD.b (0.31)

The bands are drawn in Magic as the cell's NWell and as the mask hint
MASKHINTS_PSD, which Magic adds to the pSD that it derives from the devices.

The tap carries the pSD band as well, with an opening around its ntap. The
plan drew the tap with no band, but then the bands of the neighbouring cells
end 0.18 inside the tap. Where the row above holds a tap one site to the left
or right, the two bands meet corner to corner at the shared rail 0.12 apart,
and the kit's pSD.b (0.31) fails. The abutment check of the first sign-off run
found this. With the band in the tap, the band is continuous along every rail,
and only the opening around the ntap is free of pSD.

Gate windows and edge clearances
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Item
     - Value
     - Set by
   * - NMOS gate window
     - channel Activ within y 0.27 to 1.31 (1.04 in one finger)
     - NW.d (0.31) below the NWell band, the GatPoly end cap Gat.c (0.18)
       and half of Gat.b (0.09) from the bottom edge
   * - PMOS gate window
     - channel Activ within y 1.93 to 3.06 (1.13 in one finger)
     - NW.c (0.31) above the NWell edge, pSD.i (0.30) below the band's end
       at the top edge
   * - Edge clearance
     - Activ 0.105, GatPoly 0.09, Cont 0.09, Metal1 other than rails 0.09
     - half of Act.b (0.21), Gat.b (0.18), Cnt.b (0.18) and M1.b (0.18),
       so that two cells keep the full spacing across an edge

Wider devices take two fingers. A single finger already matches the kit's
smallest drive (0.74 NMOS and 1.12 PMOS in sg13g2_inv_1).

Metal2 inside a cell
--------------------

A cell may use Metal2 for inner nets, and its LEF then covers that Metal2
with an OBS. Metal2 on a pin's own net is part of that pin's port in the LEF,
as Magic writes it, and the pin's Metal1 still holds a landing on an access
point. crow8_fatg_1 is the first cell with such pins (A, B, CI and CO). Such Metal2 keeps 0.36 um (metal2_edge) from the cell's top and bottom edges.
The block's power grid drops its rail vias onto the Metal1 rails, and pdngen
points the long Metal2 overhang of each via across the rail, 0.145 um into
the row on either side. 0.36 um keeps M2.b (0.21) to that overhang. The first
routed run of crow8_fa28_1, whose Metal2 then came to 0.31 um of the edges,
failed M2.b at 0.165 um in signoff's routed check.

Tap cell
--------

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Item
     - Value
     - Set by
   * - ptap
     - pSD at least 0.195 inside the VSS edge
     - pSD.j (0.30) to an NMOS gate of the flipped row below whose Activ
       keeps the edge clearance of 0.105
   * - ntap
     - Activ at least 0.03 below the top edge and 0.21 from the side edges
     - pSD.d1 (0.03) to the band of the cell above and beside it
   * - Taps in a block
     - crow8_tap as endcap at both ends of every row and by
       ``tapcell -distance 30`` inside
     - OpenROAD places the first inner tap one distance into the row
   * - Tap reach
     - every P+ Activ in NWell and N+ Activ in PWell within 15 of a tap of
       its own well
     - inside the kit's 20 (LU.a, LU.b)

crow8_tap is two sites wide. Its ptap Activ spans x 0.21 to 0.75 and y 0.225
to 0.865, so its pSD starts 0.195 above the VSS edge. Its ntap Activ spans x
0.21 to 0.75 and y 2.32 to 2.96, inside the band's opening. The ntap sits well
below the top edge rather than at 0.03 from it, because the opening needs 0.31
of band above it and because two taps in flipped rows can meet at their VDD
rail, where their ntaps must keep Act.b (0.21).

Bulk terminals
--------------

Row cells are tapless. In every schematic the bulk of each sg13_lv_pmos is
VDD and the bulk of each sg13_lv_nmos is VSS, and the layout has no tie: its
NWell and the substrate touch nothing but the devices. signoff's lvs, with
``tap = "crow8_tap"``, takes a well or substrate that carries no current in
the cell as the supply that a tap of the row gives it, and matches the bulks
to VDD and VSS on that basis. The tap's schematic has one ntap1 from VDD to
its NWell and one ptap1 from VSS to the substrate (sub!), which LVS takes as
wires. signoff's routed check compares each transistor's body in the block.

Confirmation
------------

The template was confirmed by ``signoff run signoff/crow8.toml``, whose drc
passed crow8_inv_1, crow8_tap, crow8_fill_1 and crow8_fill_2 each between
taps with the kit's deck, and whose abutment check passed 36 side-by-side
junctions in 10 rows of flipped and unflipped cells. The pSD opening of the
tap is the only change that the kit's deck forced.
