sw_cstage
=========

C-element ring stage. An inverter makes Rb from the reverse input R, two
series PMOS gated by Rb and F pull Y up, two series NMOS gated by F and Rb
pull it down, and a keeper holds Y while F and Rb disagree. The keeper is a
small inverter sensing Y (its output is yb) and a weak feedback inverter from
yb back onto Y. In both stacks the later input, F, sits next to the output.
The cell has the ring-stage width, so it abuts any other ring stage, and its
handshake pins lie on the template's tracks, so a ring is tiled by abutment
alone.

Function
--------

Y = NOT C(F, NOT R), where C is the Muller C-element.

.. list-table::
   :header-rows: 1

   * - F
     - R
     - Next Y
   * - 1
     - 0
     - 0
   * - 0
     - 1
     - 1
   * - 1
     - 1
     - Y (hold)
   * - 0
     - 0
     - Y (hold)

The Verilog model verilog/sw_cstage.v gives the same table as a primitive; a
state that the table does not drive starts unknown. Its specify block holds the
typical corner's delays at the ring-neighbour point (Timing and power, below),
and char/verilog.tcl writes it from the committed Liberty. The Liberty
describes the cell with a statetable on F and R and its state function on Y,
with one arc for each way Y moves: F to Y fall when R is low, F to Y rise when
R is high, R to Y fall when F is high and R to Y rise when F is low.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Layer
     - Place (um)
   * - F
     - input
     - Metal2, forward track
     - x 0 to 3.475, y 1.155 to 1.365
   * - R
     - input
     - Metal2, reverse track
     - x 4.855 to 12.96, y 2.415 to 2.625
   * - Y
     - output
     - Metal2, both tracks
     - forward: x 3.855 to 12.96; reverse: x 0 to 4.145
   * - VDD
     - power
     - Metal1
     - top rail, 0.44 wide, centred on y 3.78
   * - VSS
     - ground
     - Metal1
     - bottom rail, 0.44 wide, centred on y 0

In a ring row, Y on the forward track meets F of the next stage and Y on the
reverse track meets R of the previous one.

Size
----

.. list-table::
   :header-rows: 1

   * - Width
     - Height
     - Sites
     - Area
   * - 12.96 um
     - 3.78 um
     - 27 of CoreSite
     - 48.99 um2

The width is the ring-stage width, set by sw_rstage (doc/template.rst); the
devices and wiring of sw_cstage lie between x = 0.40 and 5.22 um. The kit has
no C-element. Its smallest state-holding cell, the latch sg13g2_dlhq_1 (18
transistors), is 8.16 um wide, 30.84 um2.

Devices and channel lengths
---------------------------

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W (um)
     - L (um)
   * - Mrp, Mrn
     - R inverter
     - 0.6, 0.4
     - 0.13
   * - Mp1, Mp2
     - pull-up stack, Rb at VDD, F at Y
     - 1.2
     - 0.13
   * - Mn2, Mn1
     - pull-down stack, F at Y, Rb at VSS
     - 0.475
     - 0.13
   * - Msp
     - keeper sense PMOS
     - 0.15
     - 0.5
   * - Msn
     - keeper sense NMOS
     - 0.15
     - 0.13
   * - Mfp
     - feedback PMOS
     - 0.15
     - 0.5
   * - Mfn1, Mfn2
     - feedback NMOS, a stack of two
     - 0.15
     - 0.13

The kit has one threshold for its low-voltage devices, so a longer channel is
the only way to make a keeper or feedback device leak less, and it works for
the PMOS only: the kit's NMOS leak more as L grows. The keeper and feedback
PMOS are therefore 0.5 um long, and the keeper and feedback NMOS stay at
0.13 um and are made weak by a 0.15 um width and, in the feedback, a stack of
two. The off current per um of width at W = 1 um, from ``tclsh
bench/channel_length.tcl`` (doc/reports/channel_length.rst), which gave the
same page again when run at commit ba728fd:

.. list-table::
   :header-rows: 1

   * - Device
     - L (um)
     - tt (pA/um)
     - ss (pA/um)
   * - sg13_lv_nmos
     - 0.13
     - 23.9
     - 176
   * - sg13_lv_nmos
     - 0.5
     - 219
     - 3084
   * - sg13_lv_pmos
     - 0.13
     - 42.0
     - 390
   * - sg13_lv_pmos
     - 0.5
     - 4.67
     - 221

The pull-down stack is 0.475 um wide so that the F to Y rise and fall delays
match at both corners. To show the margin we drew it 0.45 and 0.50 um wide at
commit ba728fd: in magic/sw_cstage.tcl the lower edge of the stack's ndiff
strip moves from y = 0.965 to 0.99 or 0.94 um, and for 0.45 um the contact at
x = 3.76 um moves up from y = 1.115 to 1.14 um (and the Metal1 that meets it),
since the narrower strip no longer encloses it; Mn1 and Mn2 of the schematic
follow. ``make extracted_rings`` and then ``tclsh bench/charlie.tcl -corners
"tt ss"`` run the delay bench on each, which it prints as delay_fall_ps and
delay_rise_ps:

.. list-table::
   :header-rows: 1

   * - Width (um)
     - tt fall (ps)
     - tt rise (ps)
     - ss fall (ps)
     - ss rise (ps)
     - Worst difference over mean
   * - 0.45
     - 98.6
     - 97.4
     - 163.2
     - 149.5
     - 8.8 %, fall slower at ss
   * - 0.475, as drawn
     - 94.0
     - 98.1
     - 155.3
     - 150.4
     - 4.2 %, rise slower at tt
   * - 0.50
     - 89.9
     - 98.7
     - 148.1
     - 151.4
     - 9.3 %, fall faster at tt

At 0.475 um the run gives the delays of Measured figures again. Either
neighbour would still meet the 10 % of delay_cstage_match, but with 1.2 or
0.7 points to spare, against 5.8 at 0.475 um.

Timing and power
----------------

lib/tt/swdraft_tt.lib and lib/ss/swdraft_ss.lib hold the cell on the kit's
7 x 7 grid of input slew and output load, with the kit's units and
thresholds, so that the two libraries mix in one STA run. char/char.tcl drives
ngspice on the netlist that signoff extract writes. Each arc is measured with
the other input settled 5 ns before the edge, and 40 ns more for each pF of
load, which puts it on an asymptote of the Charlie diagram; signoff's arcs
check simulates each table again at a grid point. Y's max_capacitance is the
load at which its slowest transition reaches the grid's last slew, 2.5074 ns,
so that the next cell's tables are never read past their end.

At the ring-neighbour point the figures differ from those of the delay bench
below, whose input edge is an inverter's and whose load is two real inputs.

.. char/datasheet.tcl writes sw_cstage from here

The text and tables from here to the next heading are generated by ``make
lib`` (char/datasheet.tcl) from lib/tt/swdraft_tt.lib and
lib/ss/swdraft_ss.lib; change the writer rather than the page. The figures are
read from the Liberty of swdraft at tt, characterised by char/char.tcl at
ae2a15e with changes, and of swdraft at ss, characterised by char/char.tcl at
ae2a15e with changes.

The Liberty gives the capacitance of each input and the max_capacitance of
each output, the largest load that it may drive.

===  =========  ===============  =======  =======
Pin  Direction  Liberty figure   tt (fF)  ss (fF)
===  =========  ===============  =======  =======
Y    output     max_capacitance  267.54   150.92
F    input      capacitance      2.77     2.70
R    input      capacitance      2.72     2.65
===  =========  ===============  =======  =======

Each row below is taken at the ring-neighbour point of its corner. There Y
carries the F input of the next stage and the R input of the previous one,
both of the same cell, so the load is the capacitance of F plus that of R. The
slew at F is the one that Y of the previous stage gives: the input slew for
which the mean of the rise and fall transitions of the F arcs is that slew
again. F fall and F rise are the delays from F to Y falling and rising, and
likewise for R. The sg13g2_inv_1 columns are the kit's cell_fall and cell_rise
tables (sg13g2_stdcell_typ_1p20V_25C.lib at tt and
sg13g2_stdcell_slow_1p08V_125C.lib at ss) at the same slew and load, and the
last column is the mean of F fall and F rise over the mean of the two
sg13g2_inv_1 delays.

======  =========  =========  ===========  ===========  ===========  ===========  ===============  ===============  ==========
Corner  Slew (ps)  Load (fF)  F fall (ps)  F rise (ps)  R fall (ps)  R rise (ps)  inv_1 fall (ps)  inv_1 rise (ps)  F in inv_1
======  =========  =========  ===========  ===========  ===========  ===========  ===============  ===============  ==========
tt      127.0      5.49       139.5        151.6        167.4        176.8        61.4             63.0             2.34
ss      200.4      5.35       229.5        236.2        276.5        284.2        102.9            104.8            2.24
======  =========  =========  ===========  ===========  ===========  ===========  ===============  ===============  ==========

The tables below give every timing arc of the Liberty against the load, each
at one row of its tables: the grid's input slew nearest the ring-neighbour
slew, so the figures are the Liberty's own, not interpolated. Each arc has a
delay column and a column for the transition of its output. The arcs hold
under these conditions: F to Y fall when !R, F to Y rise when R, R to Y fall
when F and R to Y rise when !F.

At tt, input slew 96.6 ps (ring-neighbour slew 127.0 ps); delays and slews in
ps. A load marked * is above the output's max_capacitance.

=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Load (fF)  F to Y fall  Y fall slew  F to Y rise  Y rise slew  R to Y fall  Y fall slew  R to Y rise  Y rise slew
=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
1.0        95.1         62.2         101.3        95.9         125.6        61.2         131.3        91.3
23.4       256.1        283.1        276.2        303.7        284.1        283.1        307.9        304.0
39.0       367.0        434.4        393.5        440.2        394.6        434.4        424.8        440.5
64.8       550.1        681.3        583.6        662.3        577.6        681.4        614.5        662.4
108.0      856.4        1086.0       895.9        1029.5       884.0        1085.5       926.5        1029.5
180.0      1366.5       1723.8       1408.9       1636.0       1394.5       1722.3       1439.2       1636.0
300.0 *    2216.3       2737.7       2251.7       2637.7       2244.8       2735.7       2282.0       2637.8
=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========

At ss, input slew 174.0 ps (ring-neighbour slew 200.4 ps); delays and slews in
ps. A load marked * is above the output's max_capacitance.

=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Load (fF)  F to Y fall  Y fall slew  F to Y rise  Y rise slew  R to Y fall  Y fall slew  R to Y rise  Y rise slew
=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
1.0        166.3        104.3        170.3        152.6        215.7        101.1        221.7        143.1
23.4       436.7        469.9        440.4        481.6        482.3        470.0        496.0        482.5
39.0       623.3        722.3        623.0        698.4        668.6        722.5        678.1        698.9
64.8       931.4        1134.2       919.0        1047.2       977.0        1134.4       973.5        1047.5
108.0      1446.4       1814.0       1407.0       1623.0       1492.7       1814.0       1461.1       1623.2
180.0 *    2303.8       2903.1       2209.9       2571.9       2351.1       2901.4       2263.7       2572.0
300.0 *    3731.8       4611.5       3533.0       4138.7       3780.0       4608.7       3586.7       4138.8
=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========

Leakage is the Liberty's cell_leakage_power. The energies are the internal
energy of a Y edge that F causes, at the ring-neighbour point.

======  ============  ===========  ===========
Corner  Leakage (pW)  Y rise (fJ)  Y fall (fJ)
======  ============  ===========  ===========
tt      81.6          16.7         6.7
ss      465.8         13.4         5.4
======  ============  ===========  ===========

The Liberty gives the leakage of each state below, named by its when.

========  =======  =======
State     tt (pW)  ss (pW)
========  =======  =======
!F&!R&Y   69.0     169.5
F&!R&!Y   56.7     368.9
!F&!R&!Y  90.3     778.1
!F&R&Y    82.8     314.4
F&R&Y     69.9     353.1
F&R&!Y    121.0    810.9
========  =======  =======

.. char/datasheet.tcl writes sw_cstage up to here

Measured figures
----------------

All from one run of ``signoff run signoff/swdraft.toml`` on the layout of
commit 4a5e57b, on the netlists from signoff's extraction, at tt (1.2 V,
25 C) and ss (1.08 V, 125 C). Delays and energies come from bench/delay.sp:
F is shaped by an sg13g2_inv_1, Y carries the F input of a next stage and the
R input of a previous one, as in a ring, and the other input settled 1.5 ns
before. The hold and leakage figures come from bench/hold.tcl, the DC state
of each hold state chosen by .nodeset.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Row
   * - F rising to Y falling
     - 94.0 ps
     - 155.3 ps
     - delay_cstage_fall
   * - F falling to Y rising
     - 98.1 ps
     - 150.4 ps
     - delay_cstage_rise
   * - rise against fall, difference over mean
     - 4.2 %
     - 3.2 %
     - delay_cstage_match (at most 10 %)
   * - mean F to Y delay, in nominal gate delays
     - 2.37
     - 2.40
     - delay_cstage_gates
   * - nominal gate delay: sg13g2_inv_1 driving four copies
     - 40.5 ps
     - 63.7 ps
     - delay_gate
   * - energy from VDD around a Y fall
     - 6.7 fJ
     - 5.4 fJ
     - delay_cstage_energy_fall
   * - energy from VDD around a Y rise
     - 23.4 fJ
     - 18.9 fJ
     - delay_cstage_energy_rise
   * - sg13g2_inv_1 driving four copies, per edge
     - 10.8 fJ
     - 8.5 fJ
     - delay_gate_energy
   * - worst distance of Y from its held rail
     - 8.3e-5 %
     - 5.5e-4 %
     - hold_cstage (at most 10 %)
   * - leakage, worst hold state (F = R = 1, Y = 0)
     - 0.121 nW
     - 0.811 nW
     - hold_cstage_leak_max
   * - leakage, mean of the four hold states
     - 0.088 nW
     - 0.528 nW
     - hold_cstage_leak_mean

For comparison, the kit's Liberty gives sg13g2_dlhq_1 a leakage of 0.369 nW
at typ (1.2 V, 25 C) and 1.70 nW at slow (1.08 V, 125 C), and sg13g2_inv_1
0.063 nW and 0.307 nW; those are the kit's own figures, not runs of ours.

Cross-checks of these figures: tests/delay.test reads the raw waveforms of
the same deck with numpy (tools/waveform_xcheck.py) and agrees within 0.5 ps
and 2 %; tests/leakage.test sums the off currents of the four off devices of
the worst state by hand from the channel-length bench and lands within a
factor of 1.5 of the bench; tests/hold.test checks the hold parser on saved
outputs. With the keeper cut from Y (tests/faults/keeper_cut.patch) the hold
figure reads about 98 % and signoff's faults check reports it caught.

Charlie diagram
---------------

bench/charlie.tcl measures how Y's timing depends on the separation of its
two inputs. F and R come from sg13g2_inv_1 drivers, and Y carries the loads of
the delay bench, whose held states are set by .nodeset as that bench leaves
them. For each point the bench takes the VDD/2 crossings of F, R and Y and
forms, as in Temporal Properties of Self-Timed Rings (section 3.1), the
half-separation s = (tF - tR) / 2, positive when F arrives later, and
Charlie(s), Y's crossing less the mean of the two arrivals. For large
positive s, Charlie(s) - s is the F to Y delay; for large negative s,
Charlie(s) + s is the R to Y delay. s runs from -10 to +10 stage delays, in
steps of half a stage delay and of a tenth within one stage delay of zero,
57 points an edge, each point its own transient. The stage delay is the mean
of the delay bench's F to Y rise and fall at the corner: 96.05 ps at tt and
152.83 ps at ss.

The asymptote slopes are least-squares lines over the points from 4 to 10
stage delays on each side. The Charlie magnitude is, as the rows define it,
Charlie at s = 0 less the value at which the two asymptotes cross. Because
the asymptotes of sw_cstage do not cross at s = 0, we also give the knee:
Charlie above the crossing at the crossing's own s.

All figures are from ``make charlie`` at commit c17664f
(doc/reports/charlie.rst), on the netlists from signoff extract.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Row
   * - asymptote slope, s positive, Y falling
     - 0.9988
     - 0.9987
     - charlie_pos_fall (0.95 to 1.05)
   * - asymptote slope, s positive, Y rising
     - 1.0000
     - 1.0000
     - charlie_pos_rise (0.95 to 1.05)
   * - asymptote slope, s negative, Y falling
     - -0.9990
     - -0.9989
     - charlie_neg_fall (-1.05 to -0.95)
   * - asymptote slope, s negative, Y rising
     - -1.0004
     - -1.0005
     - charlie_neg_rise (-1.05 to -0.95)
   * - Charlie magnitude, Y falling
     - 20.6 ps
     - 33.2 ps
     - charlie_magnitude_fall
   * - Charlie magnitude, Y rising
     - 17.8 ps
     - 29.2 ps
     - charlie_magnitude_rise
   * - knee, Y falling
     - 13.3 ps
     - 22.0 ps
     - charlie_knee_fall
   * - knee, Y rising
     - 7.9 ps
     - 11.8 ps
     - charlie_knee_rise
   * - s at which the asymptotes cross, Y falling
     - 12.6 ps
     - 20.3 ps
     -
   * - s at which the asymptotes cross, Y rising
     - 16.8 ps
     - 28.4 ps
     -
   * - F to Y at s = +10, Y falling
     - 93.9 ps
     - 154.4 ps
     -
   * - F to Y at s = +10, Y rising
     - 98.1 ps
     - 150.3 ps
     -
   * - R to Y at s = -10, Y falling
     - 119.3 ps
     - 195.4 ps
     -
   * - R to Y at s = -10, Y rising
     - 131.9 ps
     - 207.9 ps
     -

.. image:: ../reports/charlie.svg

The curve approaches lines of slope +1 and -1 from above, and the asymptotes
cross at a positive value, 107.5 ps for Y falling at tt. The R to Y path
runs through the R inverter and is 25 to 34 ps slower than F to Y at tt, so
the asymptotes cross at s = +12.6 ps (Y falling) and +16.8 ps (Y rising)
rather than at zero. The magnitude therefore holds two parts: the rise of the
asymptotes themselves from the crossing to s = 0, and the Charlie effect
proper, which is the knee: a seventh of a stage delay for Y falling and a
twelfth for Y rising, at both corners. Drawn in stage delays, the two corners
give nearly the same diagram.

The effect fades at different rates on the two edges. For Y rising, Charlie
is within 0.16 ps of its asymptotes from 1.5 stage delays outward on either
side at tt. For Y falling it keeps a tail: at tt it stands 2.1 ps above its
asymptote at s = -2 and 0.9 ps at s = -3, and the F to Y fall delay keeps
shrinking, from 95.1 ps at s = +3 to 93.9 ps at s = +10. That slow tail is why
both falling slopes sit about 0.001 inside 1. For Y rising, the curve dips
below its asymptote by up to 0.16 ps at tt (0.35 ps at ss) between s = -3 and
-1.

Tolerance of the slopes
~~~~~~~~~~~~~~~~~~~~~~~

The specification allows each asymptote slope 0.05 either side of +1 or -1. We
need that band for three reasons. First, a fit from 4 to 10 stage delays still
takes in part of the bend of a hyperbola-like curve: on the bench's grid, a
hyperbola whose knee is one stage delay high fits to a slope of 0.989, and its
local slope at 4 is 0.970 (tests/charlie.test, charlie-2.2). The knee of
sw_cstage is a seventh of that or less, so its share is far smaller. Second,
ngspice interpolates the crossings to well under 1 ps: at tt, the bench's 5 ps
print step puts them at most 0.22 ps from where a 1 ps step does, over a fit
span of 6 stage delays (576 ps at tt), and the fitted slopes moved by at most
0.00002. That is the run ``echo 'source bench/charlie.tcl; set
charlie::print_step 1p; charlie::local {report 0 corners tt}' | tclsh`` at
commit ba728fd, against the tt half of ``tclsh bench/charlie.tcl -corners "tt
ss"`` at the same commit. Third, the rest of the band is left for the slow
decay of internal nodes, which shows as a slope that stays off 1 out to 10
stage delays. The study wants to see that decay, not to fail on it. A stage
whose output ignores one input is far outside the band: with Y following F
alone, Y moves before its last input and the bench fails outright
(charlie-8.3).

The bench's own data show how close the curve already is at 4 stage delays.
The local slope there, the line through the points at 3.5, 4 and 4.5, against
the fitted asymptote:

.. list-table::
   :header-rows: 1

   * - Edge and side
     - tt: at 4
     - tt: asymptote
     - ss: at 4
     - ss: asymptote
   * - Y falling, s positive
     - 0.9958
     - 0.9988
     - 0.9954
     - 0.9987
   * - Y falling, s negative
     - -0.9946
     - -0.9990
     - -0.9943
     - -0.9989
   * - Y rising, s positive
     - 0.9999
     - 1.0000
     - 1.0000
     - 1.0000
   * - Y rising, s negative
     - -1.0007
     - -1.0004
     - -1.0009
     - -1.0005

At 4 stage delays the slope is at most 0.0046 from its asymptote (Y falling,
s negative, ss), under a tenth of the band.

Cross-checks
~~~~~~~~~~~~

tools/charlie_xcheck.py fits the four slopes again with numpy from the same
point table; the two readings agree to 1e-5 at both corners (row
charlie_xcheck, at most 0.005, and charlie-5.1 on the tt table in
tests/cases). The F to Y delays at s = +10 agree with the delay bench's within
0.16 ps at tt and 0.81 ps at ss (row charlie_forward_check, at most 1 ps), so
neither edge nor sense is swapped; the delay bench sets R 1.5 ns and 2 ns
ahead of F, the Charlie bench 20 stage delays, and the falling delay's slow
tail makes up the difference. Without the .nodeset on the loads, the DC
solution starts the next stage's held Y high, it switches low with Y, and the
F to Y rise at s = +10 reads 1.9 ps slower at tt, so that
charlie_forward_check would read 1.9 ps, past its 1 ps. We ran that at commit
ba728fd with the line deleted from a copy of the bench: ``sed '/nodeset
v(ynext)/d' bench/charlie.tcl > bench/charlie_no_nodeset.tcl``, then ``tclsh
bench/charlie_no_nodeset.tcl -corners tt``. tests/charlie.test also runs the
whole bench on behavioural cells: an ideal C-element gives slopes within 0.002
of +1 and -1 and a knee under 0.5 ps, and a slower R path moves the R to Y
delays but not the F to Y ones.

Against the reference
~~~~~~~~~~~~~~~~~~~~~

Fig. 5 of Temporal Properties of Self-Timed Rings (section 3.1) is the curve
Charlie(s) = 1 + sqrt(1 + (s + 0.1)^2) of its synthetic model (section 5.1):
asymptotes of slope +1 and -1 that cross at s = -0.1 with the value 1, and a
curve that stands 1 above the crossing, a knee as high as the delay. The
diagram of sw_cstage has the same shape, the approach from above and the
crossing at a positive value, but its knee is a seventh to a twelfth of the
delay, so the curve is nearly a vee, and its asymptotes cross on the positive
side, where the reference's cross on the negative. On the rising edge it
dips slightly below its asymptote near s = -2, which the reference's model
does not do.

In sw_ring17c at tt the reverse input leads the forward one by about 630 ps
(design review row 23), so a stage fires at s of about 315 ps, 3.3 of the
bench's stage delays. There Charlie is within 0.6 ps of its asymptote for Y
falling and 0.01 ps for Y rising. With the bench's input edges, then, the
Charlie effect, which would even the ring's intervals out, is nearly spent at
the ring's lead (design review row 24); the ring's own edges were not tried.

Layout
------

magic/sw_cstage.tcl draws the cell from the template: the keeper at the left,
the C-element stacks in the middle and the R inverter at the right, so that
F's pin ends before Y's starts on the forward track and Y's before R's on the
reverse track. Every PMOS gate lies in the template's p-gate band, so the pSD
band is exactly the kit's.

.. figure:: pictures/sw_cstage.png

   sw_cstage from build/gds/sw_cstage.gds, rendered by ``make pictures`` at
   commit ba728fd, at 100 pixels a micrometre. The colours are the kit's
   KLayout layer properties: Activ green, GatPoly red, Cont cyan, Metal1 blue,
   Metal2 grey; NWell, pSD and the cell boundary are outlines. Each label sits
   on its pin's shape.
