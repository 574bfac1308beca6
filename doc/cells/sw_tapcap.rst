sw_tapcap
=========

Tap and end cap. The slice ties the n-well to VDD and the substrate to VSS
under its rails and holds nothing else. Every swdraft slice carries the same
ties under its own rails, as the kit's cells do, so a row needs no tap cells;
sw_tapcap closes the wells at the ends of a row and is the end cap of a placed
block. Its Metal2 and Metal3 tracks are empty, so the ring tracks end at it.

Function
--------

None: the cell has no devices and no signal pins.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Place
   * - VDD
     - power
     - Metal1
     - top rail, 0.44 um wide, centred on the top edge
   * - VSS
     - ground
     - Metal1
     - bottom rail, 0.44 um wide, centred on the bottom edge

Size
----

.. list-table::
   :header-rows: 1

   * - Width
     - Height
     - Sites
     - Area
   * - 0.96 um
     - 3.78 um
     - 2 of CoreSite
     - 3.63 um2

The width and height are the SIZE of lef/sw_tapcap.lef, which ``make layout``
writes and ``make lef`` copies into lef/, and the area is their product; the
Liberty gives the same area, 3.6288 um2. The kit has no tap or end-cap cell,
since its cells tie their own wells; the nearest kit cell by size is
sg13g2_fill_2, also 0.96 um wide.

Views
-----

The Liberty at each corner gives the area and a cell_leakage_power of 0, and
marks the cell dont_touch and dont_use, as the kit does for its fill cells.
The extracted netlist that ``make extracted`` wrote at commit ba728fd,
build/extracted/sw_tapcap.spice, holds no device, only 0.09 fF between the
rails, so there is nothing to leak in the kit's models; the well and substrate
diodes under the ties are not modelled. verilog/sw_tapcap.v is a module with
no ports.

Layout
------

magic/sw_tapcap.tcl draws the cell from the template: one substrate contact
and one well contact a site, both under the rails, and NWell and pSD that
reach past the side edges exactly as in sg13g2_inv_1 (tests/layout.test
compares them). The LEF class is CORE WELLTAP.

.. figure:: pictures/sw_tapcap.png

   sw_tapcap from build/gds/sw_tapcap.gds, rendered by ``make pictures`` at
   commit ba728fd, at 100 pixels a micrometre. The colours are the kit's
   KLayout layer properties: Activ green, Cont cyan, Metal1 blue; NWell, pSD
   and the cell boundary are outlines.
