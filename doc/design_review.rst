Design review
=============

The plan was reviewed once before any design work, and a second time by
reading the plan and the specification. This table keeps each failing case
found, in the project's terms, with what was done about it and what covers it
now. Numbers in the first ten rows are the reviewers' runs on the kit's models
without layout parasitics; the run named in the last column measures them
again on the extracted netlists once its part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - No-Draft by a plain pull-up on K opens a DC path from VDD through K,
       the reverse PMOS, the gate output and the forward NMOS. K settles near
       0.64 V at 9.5 uA a gate, and a pull-up strong enough to hold K lifts
       the gate output near the latch's switching point, so a false set adds
       tokens.
     - high
     - No-Draft holds K at a constant level with a limited current; the
       strongest setting keeps the gate output below 10 % of VDD, and RST
       turns the control off.
     - kctl bench, row kctl_out_level, at tt and ss (sw_kctl not built; on
       signoff/pending)
   * - 2
     - Anti-Draft by a pull-up current alone cannot make K rise: K starts
       each interval at VDD, above its resting level.
     - high
     - A small capacitor from the falling early input kicks K below its
       resting level; the control current then lifts it. A one-gate bench
       shows the rise before sw_kctl is drawn.
     - kctl bench, row kctl_k_rise (not built; on signoff/pending)
   * - 3
     - One VB for every corner: the same bias is No-Draft at tt and Draft at
       ss, because the control current near threshold follows VDD - VB -
       abs(Vtp).
     - medium
     - Each setting is a VB value per corner, found by a sweep and given in
       the sw_kctl datasheet.
     - kctl bench sweep and datasheet (not built)
   * - 4
     - Long channels on NMOS: the kit's NMOS leak more as L grows, so a
       long-channel keeper NMOS raises leakage instead of cutting it.
     - high
     - Keeper and feedback PMOS in sw_cstage are 0.5 um long; its keeper and
       feedback NMOS stay at 0.13 um and are weak by a 0.15 um width and, in
       the feedback, a stack of two. The measured table is in the sw_cstage
       datasheet.
     - bench/channel_length.tcl (doc/reports/channel_length.rst); hold bench,
       row hold_cstage; per-slice leakage comes with the leak bench
   * - 5
     - A ratioed latch with long-channel inverters in the forward path makes
       the NOR stage four times slower than planned.
     - high
     - The node that drives the NOR stage's output inverter is driven on both
       edges by short-channel devices; the long-channel pair only keeps state.
       Rise and fall from F to Y match within 10 %.
     - rows delay_norl_match and delay_norr_match on the extracted stages
       (bench/nor.sp), the schematic page doc/reports/nor_stage.rst; Liberty
       arcs; the ring_l lap time, 3.82 ns at tt and 6.18 ns at ss (study row
       ring_l_lap, CI run of commit fd6b930)
   * - 6
     - With an odd token count and inverting stages, each token's edge at a
       stage flips every lap, so single-lap intervals alternate by the rise
       and fall difference and hide the drift.
     - medium
     - Intervals are means over two consecutive laps, drift is fitted to lap
       pairs, and the alternation is its own figure. Rise and fall delays are
       matched: sw_cstage, sw_norl and sw_norr are sized for it.
     - rows delay_cstage_match, delay_norl_match and delay_norr_match (own
       rows, signoff/swdraft.toml); the ring benches ring_c, ring_l and
       ring_r, whose study rows ring_*_alternation read 0.28, 0.76 and
       0.98 gate delays at tt in the CI run of commit fd6b930, against drifts
       of 0.23, 0.18 and -0.07 gate delays a lap
   * - 7
     - CI time: with measured simulation speed and lap times, 40 laps of
       every ring and setting take 36 to 68 wall minutes on two cores before
       anything else.
     - high
     - CI runs 10 laps, the macro's No-Draft and Anti-Draft at tt only, and
       saves only Y. The 400-lap study runs outside CI.
     - wall time of each step in the CI log; CPU a lap of each ring from a
       two-lap run in the README's budget table
   * - 8
     - sw_rstage Liberty with arcs from F and R only misses arcs that switch
       Y: RST rising with LD different from Y, LD changing under RST, and RST
       falling in an enabled state.
     - medium
     - Arcs from RST and LD to Y with when conditions.
     - liberty and arcs checks of sw_rstage (not built)
   * - 9
     - Starting No-Draft and Anti-Draft only from the near-even reset load
       shows nothing about the control, since even and bunched spacing can
       both be stable.
     - medium
     - The study also starts from a bunched load (tokens at stages 0, 2 and
       4) and makes one run where VB steps from Draft to Anti-Draft halfway.
     - make study (doc/reports/rings.rst runs the three study rings; the
       macro's runs are not in it yet, as sw_ring17 is not built)
   * - 10
     - The plan called the ring bubble-limited; with 3 tokens in 17 stages it
       is token-limited, and the reverse input leads by about 11/3 forward
       delays.
     - low
     - Wording fixed in the plan.
     - none needed
   * - 11
     - A ring that never moves after reset passes every token-count row: three
       tokens loaded, three left, none lost or duplicated. Only Draft has a
       laps row, so a dead gate-level model or a stalled No-Draft or
       Anti-Draft macro ships green.
     - high
     - Rows of the project's own, added with the parts: at least 10 laps by
       every token in gatesim and in the No-Draft and Anti-Draft macro runs,
       counted from output edges after RST falls; a run with too few edges
       fails.
     - gatesim and ring benches (not built; the rule stands in
       signoff/pending)
   * - 12
     - The K-rise row reads the total rise of K over 2 ns. A control that
       brings K back within 0.5 ns reads 30 mV and passes, yet K is flat for
       the rest of the interval, which is No-Draft: the row cannot tell the
       two settings apart.
     - medium
     - For both KS and KZ, measure K and the F to Y delay at leads of 0.5, 1
       and 1.5 times the macro's own lead at each corner; in Anti-Draft K
       must rise and the delay fall from each lead to the next.
     - kctl bench (not built; the rule stands in signoff/pending)
   * - 13
     - The leakage row divides by "the same ring built from sg13g2_stdcell"
       without naming the gates or their drives, so the team that must meet
       the limit also chooses its reference.
     - medium
     - The reference stage is fixed before the leak bench: the smallest-drive
       kit gates that make the handshake with RST and LD, with no K-control
       counterpart, used unchanged.
     - leak bench (not built; the rule stands in signoff/pending)

   * - 14
     - With the forward and reverse tracks one grid step apart, the first
       layout of sw_cstage held 2.0 fF between R and Y in its extracted
       netlist; a sharp R edge kicked the held Y down by 13 % of VDD at ss,
       and the F to Y delay was about 137 ps at tt. In a ring, R is the next
       stage's output, so every firing disturbs the stage before it, and the
       delay starts to depend on the interval, which is what the study
       measures.
     - high
     - The template puts the forward and reverse tracks three grid steps
       apart: 0.37 fF and about 96 ps on the same bench.
     - template rule and test template-4.9; delay bench rows delay_cstage_*

   * - 15
     - The template's n-diffusion band started at 0.45 um, 0.30 um above the
       substrate tap. The pSD over the tap reaches 0.03 um further, so an n
       gate at the band's bottom lies 0.27 um from it, against the kit's
       0.30 um (pSD.j). Every NOR-stage gate would have broken the rule.
     - medium
     - The band starts at 0.48 um, and the template rule counts the tap's pSD
       overhang. sw_cstage has no n gate below 0.965 um, so it is unchanged.
     - template rule and test template-5.4; signoff drc of every slice
   * - 16
     - The review found room for four Metal2 tracks between the rails, but a
       Via1 centred on the top track (3.36 um) lands on Metal1 0.095 um from
       the VDD rail, against the 0.18 um Metal1 space. A K node on that track
       could not be brought up to it anywhere in the cell.
     - medium
     - KS took the top track through a via at 3.27 um whose Metal2 pad
       joined the track from below; KZ took 2.94 um, with its via in place.
       Row 19 later moved KS off that track to Metal3.
     - template rule and test template-4.11; signoff drc and lvs of sw_norl
       and sw_norr
   * - 17
     - The review measured one Left NOR gate without layout parasitics at
       48.0 to 49.2 ps over waits of 0.2 to 2 ns, and the plan puts the
       drafting signal at about 0.65 ps a decade of interval. On the
       extracted sw_norl of the first layout, where KS carried 2.9 fF of
       wiring (0.9 fF of it to KZ) and KZ 1.9 fF, the F to S delay grew by
       7.6 ps at tt and 26.5 ps at ss over the same waits, because K then
       decayed over the whole range instead of within the first 0.2 ns; with
       KS on Metal3 (row 19) it grows by 3.5 and 12.6 ps. The study's lap
       counts and the Anti-Draft control were planned for the smaller signal.
     - medium
     - None in the cells: the wiring is what a ring stage of this width
       carries, and the extracted cells are what the rings will be. The ring
       study and the kctl bench size themselves on the extracted figures.
     - rows delay_norl_set_drift and delay_norr_set_drift (stretch); ring_l
       bench and doc/reports/rings.rst; kctl bench (not built)

   * - 18
     - Liberty gives one delay for an arc, but a Left stage's delay grows
       with the time its other input has been settled, because K keeps
       decaying: in one ngspice run of the extracted sw_norl made while
       choosing the characteriser's settling time (slew 96.6 ps, load 5 fF),
       the F to Y rise grew from 241.5 to 246.6 ps at tt and from 372.0 to
       381.5 ps at ss as that time went from 2 to 40 ns. signoff's re-simulation settles the other input
       for 2 ns at light loads and for longer at heavy ones, and a table
       taken at another time could miss its 5 % bound.
     - low
     - The characteriser settles the other input 5 ns before each measured
       edge, and 40 ns longer for each pF of load so that Y has settled
       too. The tables are the Charlie asymptotes the plan asks for, and the
       ring's own intervals come from the ring benches, not from Liberty.
     - arcs check of sw_norl and sw_norr at tt and ss; row
       delay_norl_set_drift
   * - 19
     - The platform's power grid drops a Via1 and Via2 stack onto a rail
       wherever a strap crosses it, over any cell, with a Metal2 pad 0.29 um
       high centred on the rail. The kit's cells keep Metal2 free, but the KS
       track of the NOR stages lay at 3.36 um, and in the first routed block
       the pad came 0.17 um from it, under the 0.21 um Metal2 space (M2.b),
       at five places where a TopMetal1 strap crossed NOR stages. No NOR
       stage could sit under a strap in a block with the platform's grid.
     - high
     - KS moved to Metal3 at 2.94 um, between the macro's two load lines,
       rising from the set gate through a Via1 and Via2 stack; KZ keeps
       Metal2. The template now keeps every Metal2 and Metal3 track the
       metal space away from the rail vias' pads. The move cut KS's wiring
       from 2.9 to 1.4 fF, and its coupling to KZ from 0.9 to 0.06 fF, so
       the NOR stages' figures changed: in the CI run of commit 0f3a6a0 the
       set drift of sw_norl is 3.5 ps at tt and 12.6 ps at ss, against 7.6
       and 26.5 ps before (sw_nor datasheet, Measured figures).
     - signoff routed check (KLayout DRC and LVS of the block); template
       rules and tests template-4.6, 4.10 and 4.12
   * - 20
     - Magic saves the pSD band that draw::start adds as a mask hint into
       the slice's .mag as an empty property, and warns "Skipping bad
       property line" when it reads the file back. A ring tiled from the
       .mag files would have carried no pSD band in any of its stages.
     - medium
     - The tiler reads the stages and sw_tapcap from their GDS, read-only,
       and Magic copies them unchanged into the ring's GDS.
     - signoff drc and lvs of sw_ring17c, sw_ring17l and sw_ring17r
   * - 21
     - Folding 17 stages into rows of 9 and 8 leaves four links that turn
       between the rows; every other link is an abutment. The turn nets carry
       more wiring, so the plan's "links of about the same length" holds only
       roughly.
     - low
     - The shorter row is centred, so both turns are equally long, and they
       climb on Metal2 just past the row ends. In sw_ring17c the four turn
       nets carry 5.8 to 6.5 fF of wiring against 4.68 fF on the other 13.
       The extra delay sits at fixed stages, the same for every token and
       lap, so it offsets the intervals without causing drift.
     - wiring table in doc/cells/study_rings.rst, from signoff extract
   * - 22
     - The study reads drafting from the NOR-Left ring's drift, but the
       C-element ring, which has no K node, drifts toward bunching as fast:
       0.23 gate delays a lap at tt against 0.18 for sw_ring17l, while
       sw_ring17r evens out at -0.07 (CI run of commit fd6b930). The drift of
       sw_ring17l alone does not show what K does.
     - medium
     - The three rings are reported side by side. What K adds is read from
       sw_ring17l against sw_ring17r, whose stages differ only in the order
       of the series PMOS; sw_ring17c shows the other history effects.
     - doc/reports/rings.rst; study rows ring_c_drift, ring_l_drift and
       ring_r_drift
   * - 23
     - Liberty's arcs are the Charlie asymptotes, with the other input
       settled 5 ns before. In sw_ring17c at tt the other input leads by
       about 630 ps, and the stage is slower than its arcs: at the ring's
       slews and load the tt Liberty gives 154 ps a stage and a lap of
       2.62 ns, and the ring runs 2.91 ns. A user who times a ring from the
       Liberty is about 10 % short.
     - low
     - None in the views; the ring datasheet states the difference. The
       Charlie bench puts the stage within 0.6 ps of its asymptotes at that
       lead, so the Charlie effect is not what makes the difference, and its
       cause is still open.
     - doc/cells/study_rings.rst, Lap time against the Liberty;
       doc/reports/charlie.rst (make charlie at commit c17664f)
   * - 24
     - The plan places the ring's lead of 11/3 forward delays inside the knee
       of the Charlie diagram. The knee of sw_cstage is a seventh of a stage
       delay high for Y falling and a twelfth for Y rising; in sw_ring17c at
       tt a stage fires at s of about 3.3 of the bench's stage delays, where
       Charlie stands within 0.6 ps of its asymptote. The Charlie effect,
       which evens intervals out, is nearly spent at the ring's lead.
     - low
     - None in the design. The sw_cstage datasheet states it, and the study
       reads the C-element ring's bunching with it in mind. The bench drives
       the inputs with kit-inverter edges rather than the ring's own, so the
       knee inside the ring may differ.
     - charlie bench, rows charlie_knee_fall and charlie_knee_rise;
       doc/cells/sw_cstage.rst, Charlie diagram
   * - 25
     - sw_norl and sw_norr have the same function and no cell_footprint, so
       with the platform's MATCH_CELL_FOOTPRINT OpenROAD's report_equiv_cells
       listed them as equivalent, and a resizer could exchange Left for
       Right.
     - high
     - Every cell has its own cell_footprint, following the kit's naming,
       and the ring stages are dont_use, since they are placed by hand.
     - tests/liberty_views.test, on lib/tt and lib/ss in OpenROAD
   * - 26
     - The Liberty gives sdf_cond on every arc, so an SDF written from it
       holds COND entries that unconditional specify paths cannot take.
     - medium
     - Each arc is a conditional specify path named by its sdf_cond. A run
       in iverilog 13 shows that it skips COND entries and keeps the
       model's own delays; the generator says so.
     - tests/verilog_gen.test, groups 1 and 4
   * - 27
     - No netlist of the cells was shipped for LVS of a block that uses
       them, and the statetable's internal node IQ was not declared, so
       OpenSTA listed it as a port of unknown direction.
     - medium
     - A CDL netlist of each cell is written from its schematic and named
       in the block's CDL_FILE; IQ is an internal pin, as in the kit. The
       kit's LVS deck on the whole block is not run in CI.
     - signoff rebuilt (cdl/*.cdl); tests/cdl.test; tests/liberty_views.test
   * - 28
     - The history effect outside K: in sw_norl, R rising makes Z fall and zb
       rise, which couples the latch node above VDD, and only the long keeper
       brings it back, so the rise delay moves with the lead even with K held
       (plan, third reading, row 15). A stage that kept it would blur what
       sw_kctl does to K in the macro.
     - high
     - In sw_rstage, Y itself is the latch node, driven on both edges by
       short-channel devices and held by a short-channel keeper with a wide
       PMOS, so no small node is left to couple. With KS and KZ held by
       sources, its change between 0.5 and 1.5 times the macro's lead is
       about a quarter of sw_norl's natural drafting on the fall and under
       a thousandth of it on the rise (doc/reports/rstage.rst).
     - rows rstage_held_rise_ratio and rstage_held_fall_ratio (bench
       rstage, tt and ss); doc/reports/rstage.rst
   * - 29
     - The ring-stage width was set before sw_rstage was drawn, from the
       kit's area a transistor; 32 transistors came to 28 sites (plan, third
       reading, row 17).
     - medium
     - sw_rstage, drawn with shared diffusion, spans 12.725 um and fits in
       27 sites. The template's width is now 27 sites, and every ring stage
       was redrawn at it and signed off again; the plan's 28 stays as a
       ceiling in template/check.tcl.
     - signoff lef, drc, abutment and routed; tests/template.test, group 3
   * - 30
     - The upper load line on Metal3 at 3.36 um cannot take a Via2 down to
       LD's Metal2: the landing comes 0.17 um from the Metal2 pad that the
       power grid drops onto the VDD rail wherever a strap crosses, against
       a 0.21 um space. The first sw_rstage layout carried that hazard.
     - medium
     - The load lines are on 2.10 and 2.52 um, and the template's check
       keeps every Via2 landing under a tied-down Metal3 track clear of the
       pad.
     - tests/template.test, cases 4.13 and 4.14; signoff routed
   * - 31
     - The first extraction of sw_rstage had its z lane beside the fb lane
       and the rb lane under Y's track: fb falling as z rose slowed the fall
       to 22 % over the rise, and R rising dragged a held Y 10 % of VDD
       down during reset.
     - high
     - The fb and rb lanes were swapped, so that z runs beside rb, which is
       still when z rises, and fb, which moves with Y, runs beside Y. Rise
       and fall now lie within 7 % of each other at both corners.
     - rows delay_rstage_match (bench nor) and rstage_reset_high (bench
       rstage)
   * - 32
     - Characterised after a long detour through reset, the F arcs of
       sw_rstage waited far longer for K to decay than the stage that
       signoff simulates from the same side state: the F to Y rise at the
       largest slew came out 6.5 % slow in signoff's arcs check.
     - medium
     - The characteriser moves R one wait before each F arc, as in the ring
       stage's cycle.
     - signoff arcs; tests/char.test, groups 7 and 9

Rows 11 to 13 come from the second reading and were found by reasoning; none
was simulated here, because the parts they concern are not built yet. Row 14
was found on the delay bench while drawing sw_cstage, rows 15 and 16 by
Magic's DRC and by reading the kit's rules while drawing the NOR stages, row
17 on the NOR bench after extraction, row 18 while characterising, row 19
by signoff's DRC of the routed block, row 20 in Magic's log while writing the
tiler, row 21 from the extracted rings, rows 22 and 23 on the ring
benches, row 24 on the Charlie bench, rows 25 to 27 by loading the
views into OpenROAD, OpenSTA and iverilog, rows 28 and 29 from the plan's
third reading, rows 30 and 31 while drawing and extracting sw_rstage, and
row 32 in signoff's arcs check of its first Liberty.

Checked and found sound in the first review: the handshake table and token
convention, the forward input arriving last, the Left and Right mechanism,
S and Z never high together, the .ic start of the release-1 rings, the
planted faults and their checks, the Charlie tolerance, and room for four
Metal2 and four Metal3 tracks between the rails. The routed block showed that
the top Metal2 track is not usable under the platform's power grid (row 19).
Metal2 is the kit's vertical routing layer, so the horizontal handshake
tracks work against the router in a placed block; in the routed block the
router reached every pin and left no violation (doc/block.rst).
