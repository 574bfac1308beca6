Slice template
==============

Every slice is drawn from template/swdraft.tcl, which fixes what makes slices
abut each other and the kit's cells. Layout scripts read their numbers from it
and repeat none, so changing a value there and rebuilding redraws every slice.
template/check.tcl holds the rules the values must keep, and
tests/template.test checks them, including a case just past each limit, and
compares the kit figures with sg13g2_inv_1 in the kit's GDS.

Row
---

Slices are row cells on the kit's CoreSite, 0.48 um by 3.78 um. Metal1 rails
0.44 um wide run centred on the bottom (VSS) and top (VDD) edges, with a
substrate tie under VSS and a well tie under VDD in every slice, one contact a
site, as in the kit's cells. No tap cells are needed in a row. NWell and pSD
reach past the side edges exactly as in sg13g2_inv_1, so a slice meets a kit
cell or another slice in either orientation with merged wells and implant.

Magic grows pSD only around p diffusion, so the scripts add the kit's pSD band
as mask hints and keep every PMOS gate inside a band whose grown pSD stays
within it. NMOS keep 0.31 um from the well and 0.30 um from the pSD over the
substrate tap, which reaches 0.03 um past the tap, so the n-diffusion band
starts at 0.48 um. The first NOR-stage layout put n gates at 0.45 um, where
Magic's DRC found them 0.27 um from that pSD; sw_cstage has no n gate below
0.965 um and was not affected.

Ring-stage width
----------------

Every ring stage has the same width, so that any stage can replace any other
and a ring tiles by abutment alone. The widest stage, sw_rstage, sets it. Its
32 transistors stand on 17 poly columns with shared diffusion, and its devices
span 12.725 um; 27 sites, 12.96 um, leave 0.11 and 0.125 um at its sides, over half
of the 0.21 um Activ space, so that two stages abut with their diffusions
0.22 um apart. 26 sites are shorter than the devices. The plan allows 28
sites at most, which is where the template stood before sw_rstage was drawn:
that figure came from the kit's 0.35 to 0.45 um a transistor in its latches
and flip-flops and one more site for the K pin vias. The other ring stages
were redrawn at 27 sites and signed off again; their devices end well inside
(doc/cells).

Tracks
------

.. list-table::
   :header-rows: 1

   * - Layer
     - Track
     - Centre y (um)
     - Use
   * - Metal2
     - forward
     - 1.26
     - F from the left edge, Y to the right edge
   * - Metal2
     - reverse
     - 2.52
     - Y from the left edge, R to the right edge
   * - Metal2
     - KZ
     - 2.94
     - reset-gate K node, right edge of NOR stages
   * - Metal3
     - VB
     - 0.84
     - drafting-control bias of the macro
   * - Metal3
     - RST
     - 1.68
     - reset of the macro
   * - Metal3
     - LD low, LD high
     - 2.10, 2.52
     - the macro's two load lines
   * - Metal3
     - KS
     - 2.94
     - set-gate K node, right edge of NOR stages

The forward and reverse tracks run the length of a ring row side by side, and
carry the outputs of neighbouring stages, so they sit three grid steps apart.
In the first layout of sw_cstage they were one step apart: the extracted
netlist held 2.0 fF between R and Y, a sharp R edge kicked the held Y down by
13 % of VDD at ss, and the F to Y delay at tt was about 137 ps. Three steps
apart the coupling is 0.37 fF and the delay about 96 ps (both from the delay
bench and signoff extract on that layout).

The platform's power grid drops a via stack onto the rails wherever one of
its straps crosses them, over any cell. The Metal2 pad of that stack is
0.29 um high and its Metal3 pad 0.20 um, both centred on the rail, so no
Metal2 edge may come within 0.355 um of a rail centre and no Metal3 edge
within 0.31 um. The top Metal2 track, at 3.36 um, breaks that rule: the first
NOR-stage layouts had KS there, and the routed block put a rail via 0.17 um
from it (design review, row 19). KS now runs on Metal3 at 2.94 um, above
the two load lines, and rises to it from the set gate through a Via1 and Via2
stack. No Metal2 track lower down is free across a NOR stage. KZ keeps
Metal2 at 2.94 um with its via in place. A Via1 under either K track lands
clear of the rails' Metal1.

A Metal3 track that a cell ties down to with a Via2 needs the same room on
Metal2 for the via's landing. The load lines were first at 2.52 and 3.36 um;
a Via2 on the upper one puts LD's Metal2 0.17 um from the rail via's Metal2
pad, and sw_rstage, drawn that way, would have broken the Metal2 space
wherever a strap crossed its LD column. The lower load line is now at 2.10 um,
and the 3.36 um track carries no net that a cell ties down to. Tests
template-4.6 and template-4.10 to 4.14 hold these rules.

Track wires are 0.21 um wide, so that a via cut is enclosed on both sides,
and lie on the router's 0.42 um grid. In a ring row the forward track of one
stage meets the next stage's forward track, so Y of stage i reaches F of stage
i+1, and the reverse track carries Y of stage i+1 back to R of stage i.
Slices that are not ring stages keep the tracks clear at their edges. A placed
block gives ring stages one site of padding on each side, so that their edge
pins never touch another cell's.
