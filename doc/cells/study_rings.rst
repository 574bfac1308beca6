sw_ring17c, sw_ring17l and sw_ring17r
=====================================

Study rings of the first release: 17 ring stages of one kind closed into a
ring, sw_cstage in sw_ring17c, sw_norl in sw_ring17l and sw_norr in
sw_ring17r. Stage i takes F from stage i-1 and R from stage i+1, so the ring
holds an odd number of tokens with no twisted link; the benches start it with
three. The rings have no reset: a bench places the tokens with .ic. They are
blocks, not row cells, and exist to measure how the intervals between tokens
develop over many laps. doc/reports/rings.rst gives the study.

Function
--------

None at the pins but the observation output: once started, the ring runs
free, and Y0 shows stage 0's output, unbuffered. Every stage inverts, so each
token passes stage 0 on a rising edge in one lap and a falling edge in the
next.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Place (um, cell coordinates)
   * - Y0
     - output
     - Metal3
     - x -1.20 to -0.415, y 3.675 to 3.885, on the left edge
   * - VDD
     - power
     - Metal1
     - middle rail, 0.44 wide, centred on y 3.78, x -0.96 to 117.60
   * - VSS
     - ground
     - Metal1
     - two rails, 0.44 wide, centred on y 0 and 7.56, x -0.96 to 117.60

The two VSS rails are joined inside the block, by a Metal3 wire at the right
end, so either may be fed. Y0 is stage 0's net itself: any load on it slows
stage 0, and a probe should be a small one, such as an sg13g2_buf_1.

Size
----

.. list-table::
   :header-rows: 1

   * - LEF size
     - Rows
     - Area
     - Of it in stages
   * - 119.04 x 8.12 um
     - 2, of 9 and 8 stages
     - 952.32 um2
     - 832.8 um2, 87.4 %

The LEF size takes in the wells' overhang at the ends and the rails' half
width above and below; the area is signoff's lvs figure, the same for all
three rings. The rest is the two end caps of each row and the gaps at the
ends of the shorter row, through which the turns run. The ring-stage width
is 27 sites, so the shorter row cannot sit exactly half a stage in from each
end: it sits 13 sites in from the left and 14 from the right, which keeps
the tap contacts of both rows on the site grid under their shared rail.

Layout
------

magic/tile.tcl tiles each ring from the template and from the stage's and
sw_tapcap's GDS as built, which it copies unchanged:

- Row 1 holds stages 0 to 8 from left to right. Row 2 is turned by 180
  degrees about the shared VDD rail, so its stages 9 to 16 run from right to
  left, and abutment still joins each Y to the next F and the previous R.
- Row 2 sits under row 1, 13 sites in from the left end and 14 from the
  right, as near the middle as the site grid allows, so that the two turns
  are about equally long. Each row starts and ends with sw_tapcap.
- Each turn runs on the row's Metal2 tracks out past the end of row 1 and
  climbs on Metal2 over the end cap, the forward link outside the reverse
  one, both one Metal2 space clear of the last stage, whose K pins end on its
  edge.
- Y0 rises from the left turn's reverse link to Metal3 at the VDD rail's
  height and runs to the left edge.

Every link but the four turns is an abutment, so the turns carry more wiring.
Total wiring capacitance on each Y net, summed from ``signoff extract
signoff/swdraft.toml`` at commit 5d6435c:

.. list-table::
   :header-rows: 1

   * - Ring
     - Other 13 nets (fF)
     - Y0 (fF)
     - Y8 (fF)
     - Y9 (fF)
     - Y16 (fF)
   * - sw_ring17c
     - 4.68
     - 6.01
     - 6.48
     - 5.82
     - 6.37
   * - sw_ring17l
     - 8.21
     - 9.63
     - 10.02
     - 9.74
     - 9.90
   * - sw_ring17r
     - 9.33
     - 10.75
     - 11.14
     - 10.82
     - 11.02

Y0 carries the observation wire as well. The turns fix where along the ring
the stages are slower, which sets the intervals' starting values a little
apart; being the same for every token and every lap, they cause no drift.

Views and sign-off
------------------

Each ring is a [[cell]] with row = false in signoff/swdraft.toml, signed off
for drc, lvs, pex and lef. The xschem schematics, 17 instances of the stage
symbol tied by net labels, are written by xschem/ring.tcl, and signoff's
rebuilt check keeps the committed copies equal to a fresh run. LVS compares
the tiled layout with the netlist that xschem writes from them. The LEF class
is BLOCK, with the three pins above and the rest of the metal under
obstructions.

A free-running ring has no static logic, so there is no Liberty or Verilog
view; the ring benches stand in for signoff's logic check (the bench and
reason keys of each [[cell]]).

What the study shows
--------------------

doc/reports/rings.rst holds the 400-lap runs of ``make study`` at commit
0219e53, with a plot of each ring's intervals against lap. All three rings
keep their three tokens, and the Tcl extractor and the numpy reading agree to
under 0.001 ps. The tokens start 6, 6 and 5 stages apart, a spread of 0.17 to
0.22, and the rings then go two ways:

.. list-table::
   :header-rows: 1

   * - Ring
     - Intervals after 400 laps, tt (gd)
     - Same at ss (gd)
     - Within 0.1 gd of the end from
   * - sw_ring17c
     - 55.08, 9.15, 8.30
     - 8.42, 58.07, 9.42
     - lap 54 (tt), 50 (ss)
   * - sw_ring17l
     - 68.07, 13.35, 13.29
     - 69.91, 13.82, 13.77
     - lap 94 (tt), 78 (ss)
   * - sw_ring17r
     - 30.66, 30.65, 30.67
     - 31.51, 31.51, 31.52
     - lap 258 (tt), 246 (ss), after one slow swing

The Left ring bunches: the shortest interval shrinks first, then the next,
until two intervals sit at their least, about 2.4 stage delays, and the third
holds the rest of the lap. That is the outcome that Drafting in Self-Timed
Circuits reports for its 17-stage NOR ring under Draft ("Control Circuit
Results": two intervals minimal, the third maximal). The Right ring evens its
tokens out, to a spread of 0.0006; the poster finds drafting absent in the
Right configuration, and here the Charlie effect wins: even spacing is the
stable state, which Temporal Properties of Self-Timed Rings (section 4.5)
ties to a Charlie curve whose slope is below one at the evenly spaced point.

The C-element ring, which has no K node, bunches too, and sooner than the Left
ring. A stage of it fires faster when the events come close together, which
is the drafting of Temporal Properties of Self-Timed Rings (section 3.3); that
paper's C-element ring (section 5.2) also clustered into bursts. We take the
cause to be Y's slow return to its rail after each R edge has kicked it,
since only the long-channel keeper pulls it back, but no bench here separates
that cause from others. The effect itself shows in ten-lap runs at tt at
commit 7169e10, read with the scripts of commit 8b23acb (the ring bench and
netlists are the same at both): after ``make extracted_rings``,
``tclsh bench/ring.tcl sw_ring17c 10 -corner tt -folder
build/ring_stage_timing/sw_ring17c`` and then ``$PYTHON_EXE
tools/ring_stage_timing.py build/ring_stage_timing/sw_ring17c/ring/ring.raw
--vdd 1.2``, and likewise for the other two rings. The reading takes every
edge after the first 5 ns of the stages away from the turns (all but 0, 8, 9
and 16) and fits each stage's delay from F against the lead of R over F with
a straight line of its own intercept, the stages sharing one slope. The table
gives the slopes (rise_slope and fall_slope) with their standard errors in
brackets, and the range of the leads (off_turns_lead):

.. list-table::
   :header-rows: 1

   * - Ring
     - Delay against lead, Y rising (ps per 100 ps)
     - Y falling (ps per 100 ps)
     - Leads (ps)
   * - sw_ring17c
     - -0.02 (0.04)
     - 0.26 (0.04)
     - 496 to 773
   * - sw_ring17l
     - 0.14 (0.02)
     - 0.095 (0.005)
     - 602 to 971
   * - sw_ring17r
     - -0.06 (0.02)
     - -0.011 (0.008)
     - 649 to 941

A positive slope is drafting: a token with a short gap ahead runs faster and
closes it. In sw_ring17c only the falling edge drafts; its rising slope is
within its standard error of zero. What the K nodes add is sw_ring17l against
sw_ring17r, about 0.1 to 0.2 ps per 100 ps of lead, since the two stages
differ only in the order of their series PMOS.

The drift figure is a straight line over all 200 lap pairs, so in the two
bunching rings it averages the bunching with the long settled tail; the
ten-lap CI runs give the early rate, 0.23 (sw_ring17c), 0.18 (sw_ring17l) and
-0.07 (sw_ring17r) gate delays a lap at tt. The alternation, 0.25 to 0.96 gate
delays, is the rise and fall difference summed over a gap, which the lap-pair
means remove. A bunched ring laps 0.8 % (sw_ring17c) and 0.5 % (sw_ring17l)
slower at tt than it started.

Lap time against the Liberty
----------------------------

A hand calculation from the Liberty checks the lap time's scale. The ring
column is the same reading of the sw_ring17c run above, over every edge after
the first 5 ns: the delays and leads from every stage, the slews from the
stages off the turns, and the lap as half of every two-lap path of a token
inside that window, which averages the three tokens and cancels the rise and
fall difference. The Liberty column is ``tclsh tools/ring_stage_liberty.tcl
lib/tt/swdraft_tt.lib sw_cstage 170.67 125.08`` at 8b23acb, whose
last two arguments are the ring's rise and fall slews in ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - Ring
     - Liberty, tt
   * - Y rise, 20 to 80 %
     - 171 ps
     -
   * - Y fall, 20 to 80 %
     - 125 ps
     -
   * - F rising to Y falling, R low
     - 166 ps
     - 158 ps at 0.171 ns and 5.5 fF
   * - F falling to Y rising, R high
     - 177 ps
     - 151 ps at 0.125 ns and 5.5 fF
   * - Lead of R over F
     - 629 ps (459 to 773)
     - 5 ns
   * - Lap, 17 stages
     - 2.916 ns
     - 2.625 ns

The load is the F and R pin capacitances of the Liberty, 2.77 and 2.75 fF,
since each cell's own wiring is in its characterised netlist; the Liberty
values are read by bilinear interpolation in the tables of lib/tt. The
Liberty is 10 % short of the ring, and the rise more than the fall: at the
ring's lead the stage is slower than at its asymptotes (design review, row
23).

Benches
-------

bench/ring.tcl runs as the benches ring_c, ring_l and ring_r, at tt and ss,
on signoff's extraction of the ring:

1. It runs bench/delay.sp for the nominal gate delay of the corner.
2. It places three tokens at stages 0, 6 and 12 with .ic on each stage's Y
   and yb, saves only the Y nodes, and runs ngspice with a 10 ps print step
   until stage 0 has seen 3 (laps + 1) edges, which leaves every token at
   least the asked laps; the run length is counted in laps, never set as a
   time. Ten laps in CI.
3. tools/ring_intervals.tcl reads the raw file, follows every token through
   every stage, and gives the intervals at stage 0 per lap pair, the spread
   of the first and last pair, the drift, the alternation, the token count
   and the laps done by every token. tools/ring_xcheck.py reads stage 0 from
   the same file with numpy for the locked row ring_*_xcheck.

The locked rows ring_*_tokens, ring_*_laps and ring_*_xcheck are binding; the
spread, drift, alternation and lap time are study rows, printed only.
``make ring17`` runs the three rings at tt for ten laps and prints their
figures side by side; ``make study`` runs 400 laps at both corners and
rewrites doc/reports/rings.rst.
