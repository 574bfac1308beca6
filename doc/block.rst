Routed block
============

sw_block is a small block that places our slices in the same rows as the
kit's cells and routes them with the OpenROAD flow, so that a ring stage is
judged where a library's user would put it. signoff's routed check takes its
DRC and LVS.

Design
------

block/sw_block.v holds one five-stage ring of each stage kind: sw_cstage,
sw_norl, sw_norr and sw_rstage. Stage i takes F from stage i - 1 and R from
stage i + 1, as in the study rings. Stage 0 of each ring drives an
sg13g2_buf_1, whose output is a pin of the block. The K pins of the NOR
stages stay open. The sw_rstage ring takes RST from the port rst, and kit tie
cells give its LD inputs the pattern 1 0 1 0 0 for stages 0 to 4, which
holds one token, between stages 3 and 4; synthesis gives each LD input a tie
cell of its own. The other slices of the second release join the design as
they are drawn.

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
   * - s_out
     - output
     - sg13g2_buf_1 on Y of sw_rstage stage 0
   * - rst
     - input
     - RST of every sw_rstage; high loads the pattern and halts the ring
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
sw_norl, sw_norr and sw_rstage. The empty sites take fill cells, which have no Metal2.
The slices tie their own wells, so sw_tapcap appears only as the end cap.

No step needed a clock, virtual or real. The clock-tree step reports that it
finds no clock net and goes on, and timing repair finds no path to repair.
OpenSTA finds 40 combinational loops in the rings and breaks them; the
block's timing is not judged.

The platform's power grid puts a TopMetal1 and TopMetal2 ring around the core
and straps 75.6 um apart, 13.6 um in from its edge, and refuses a core too
small for them: pdngen needs more than 53.6 um each way. block/config.mk asks
for 22 % utilisation, which gave a core 59 um across with three rings and
now, with four, one about 68 um across. The flow fills the rows with the kit's fill and decap cells, since
sw_fill is not drawn yet.

Results
-------

From ``make block`` and then ``signoff run signoff/swdraft.toml`` on the
views of commit 6f712ae, the first with the sw_rstage ring; the counts are
read from build/block/6_final.odb.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 103.20 um by 103.20 um
   * - Core
     - 67.68 um by 64.26 um, 17 rows, 4349.1 um2
   * - Cells other than fill and decap
     - 1168.5 um2, 26.9 % of the core
   * - signoff routed
     - 7 of 7 items: each of the five row cells used as now drawn, KLayout
       DRC with no violation, and LVS with 983 devices matching

.. list-table::
   :header-rows: 1

   * - Cell
     - Instances
     - Area each (um2)
   * - sw_cstage
     - 5
     - 48.99
   * - sw_norl
     - 5
     - 48.99
   * - sw_norr
     - 5
     - 48.99
   * - sw_rstage
     - 5
     - 48.99
   * - sw_tapcap
     - 34
     - 3.63
   * - sg13g2_buf_1
     - 4
     - 7.26
   * - sg13g2_tiehi
     - 2
     - 7.26
   * - sg13g2_tielo
     - 3
     - 7.26
   * - sg13g2_decap_8
     - 234
     - 12.70
   * - sg13g2_decap_4
     - 17
     - 7.26
   * - sg13g2_fill_2
     - 14
     - 3.63
   * - sg13g2_fill_1
     - 19
     - 1.81

The detail router ended with no violation, global routing found no antenna
violation, and detailed placement reported no padding violation
(build/block/logs, 5_2_route.log, 5_1_grt.log and 3_5_place_dp.log of the
same run).

.. image:: block.png
   :width: 600px

The picture is written by ``make block_picture``, which renders
build/block/6_final.gds in KLayout's batch mode; this one is from the same
build. The four clusters of long cells are the rings; decap cells fill the
rest of the rows.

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
