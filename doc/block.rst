Routed block
============

sw_block is a small block that places our slices in the same rows as the
kit's cells and routes them with the OpenROAD flow, so that a ring stage is
judged where a library's user would put it. signoff's routed check takes its
DRC and LVS.

Design
------

block/sw_block.v holds one five-stage ring of each stage kind: sw_cstage,
sw_norl and sw_norr. Stage i takes F from stage i - 1 and R from stage i + 1,
as in the study rings. Stage 0 of each ring drives an sg13g2_buf_1, whose
output is a pin of the block. The K pins of the NOR stages stay open. The
slices of the second release join the design as they are drawn.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Driven by
   * - c_out
     - output
     - sg13g2_buf_1 on Y of sw_cstage stage 0
   * - l_out
     - output
     - sg13g2_buf_1 on Y of sw_norl stage 0
   * - r_out
     - output
     - sg13g2_buf_1 on Y of sw_norr stage 0
   * - VDD, VSS
     - supply
     - the platform's power grid

Flow
----

``make block`` runs the OpenROAD flow at $FLOW_HOME on its ihp-sg13g2
platform into build/block, starting afresh each time, and copies
6_final.odb and 6_final.gds to build/block, where the [routed] section of
signoff/swdraft.toml reads them. The slices enter the flow as hardened cells:
the committed LEF in lef/, the GDS that the build has just written in
build/gds, and the committed typical Liberty. The platform builds OpenROAD's
Liberty list from its typical corner, which takes extra files only through
ADDITIONAL_TYP_LIBS, so block/config.mk sets that as well as ADDITIONAL_LIBS,
which synthesis reads. Nothing the flow writes is committed.

.. list-table::
   :header-rows: 1

   * - File
     - Step
     - Does
   * - block/config.mk
     - every step
     - the design, the slices' views, the floorplan and the hooks below
   * - block/sw_block.sdc
     - every step
     - no clock, since the rings are self-timed; 5 fF on each output
   * - block/tapcell.tcl
     - floorplan
     - cuts the rows and puts sw_tapcap at both ends of each
   * - block/dont_touch.tcl
     - before the floorplan
     - marks the ring nets and the output nets do-not-touch
   * - block/dont_touch_cells.tcl
     - after the power grid
     - marks the ring stages (through lib/swdraft_openroad.tcl) and the
       observation buffers do-not-touch
   * - lib/swdraft_openroad.tcl
     - detailed placement, repair after placement, clock tree, global routing
     - one site of padding on each side of every ring stage

lib/swdraft_openroad.tcl is the library's own file for any OpenROAD flow, keyed
on cell names: sourcing it pads the ring stages, and swdraft::keep_stages marks
every instance of a ring stage do-not-touch. block/config.mk reads the list of
cells from [library] cells of signoff/swdraft.toml through signoff/cells.mk,
and names the committed CDL netlists in cdl/ beside the kit's in CDL_FILE, from
which the flow writes the block's LVS netlist.

A buffer in a ring link, or a resized stage, would make a ring other than the
one characterised and signed off, and a resized observation buffer would
change the load on stage 0; so neither nets nor cells of the rings may be
changed. The cells are marked only after the power grid, because the flow's
global connection skips do-not-touch instances and would leave their rails
unconnected. The observation buffers drive the pins already, so the flow
buffers no port (DONT_BUFFER_PORTS).

Ring stages carry Metal2 pins to their side edges, and two abutted stages
would join Y of one to F or R of the other. Each step that legalises
placement therefore gets one site of padding on both sides of sw_cstage,
sw_norl and sw_norr. The empty sites take fill cells, which have no Metal2.
The slices tie their own wells, so sw_tapcap appears only as the end cap.

No step needed a clock, virtual or real. The clock-tree step reports that it
finds no clock net and goes on, and timing repair finds no path to repair.
OpenSTA finds 30 combinational loops in the rings and breaks them; the
block's timing is not judged.

The platform's power grid puts a TopMetal1 and TopMetal2 ring around the core
and straps 75.6 um apart, 13.6 um in from its edge, and refuses a core too
small for them: pdngen needs more than 53.6 um each way. block/config.mk asks
for 22 % utilisation, which gives a core 59 um across. The flow fills the rows with the kit's fill and decap cells, since
sw_fill is not drawn yet.

Results
-------

From ``make block`` and then ``signoff run signoff/swdraft.toml --only
routed`` at commit 7169e10; the counts are read from build/block/6_final.odb.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 94.69 um by 94.69 um
   * - Core
     - 59.04 um by 56.70 um, 15 rows, 3347.6 um2
   * - Cells other than fill and decap
     - 892.7 um2, 26.7 % of the core
   * - signoff routed
     - 6 of 6 items: each of the four row cells used as now drawn, KLayout
       DRC with no violation, and LVS with 681 devices matching

.. list-table::
   :header-rows: 1

   * - Cell
     - Instances
     - Area each (um2)
   * - sw_cstage
     - 5
     - 50.80
   * - sw_norl
     - 5
     - 50.80
   * - sw_norr
     - 5
     - 50.80
   * - sw_tapcap
     - 30
     - 3.63
   * - sg13g2_buf_1
     - 3
     - 7.26
   * - sg13g2_decap_8
     - 182
     - 12.70
   * - sg13g2_decap_4
     - 10
     - 7.26
   * - sg13g2_fill_2
     - 12
     - 3.63
   * - sg13g2_fill_1
     - 15
     - 1.81

The detail router ended with no violation, the antenna checker found no net
violation, and detailed placement reported no padding violation
(build/block/logs, 5_2_route.log and 3_5_place_dp.log of the same run).

.. image:: block.png
   :width: 600px

The picture is written by ``make block_picture``, which renders
build/block/6_final.gds in KLayout's batch mode. Rendered again from the build
at 7169e10, it came out byte for byte the same. The three clusters of long cells are the
rings; decap cells fill the rest of the rows.

Problems met
------------

.. list-table::
   :header-rows: 1

   * - Problem
     - Cause
     - What was done
   * - KLayout DRC, M2.b, five markers
     - The power grid's rail vias came 0.17 um from the KS track of the NOR
       stages, at 3.36 um, wherever a strap crossed them.
     - KS moved to Metal3 in both NOR stages; the template keeps every track
       clear of the rail vias (design review, row 19). The stages were
       rebuilt, signed off and characterised again.
   * - The power grid stopped: insufficient width for its straps
     - pdngen found a core 52.92 um high too small for its 40 um of straps
       at a 13.6 um offset.
     - The floorplan asks for 22 % utilisation in a square core.
   * - The ring stages lost their rails
     - Global connection skips do-not-touch instances.
     - The cells are marked after the power grid.
   * - place_endcaps stopped on the rows' top and bottom edges
     - Its -endcap option also fills those edges.
     - block/tapcell.tcl names only the left and right edges.
