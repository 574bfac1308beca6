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
     - x 4.855 to 13.44, y 2.415 to 2.625
   * - Y
     - output
     - Metal2, both tracks
     - forward: x 3.855 to 13.44; reverse: x 0 to 4.145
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
   * - 13.44 um
     - 3.78 um
     - 28 of CoreSite
     - 50.80 um2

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
two. The off current per um of width, from ``tclsh bench/channel_length.tcl``
(doc/reports/channel_length.rst, W = 1 um):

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
match at both corners. In the delay bench on an earlier layout, 0.45 um gave a
fall 9 % slower than the rise at ss, and 0.50 um a fall 8 % faster at tt.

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

.. include:: timing/sw_cstage.rst

At the ring-neighbour point the figures differ from those of the delay bench
below, whose input edge is an inverter's and whose load is two real inputs.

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

Layout
------

magic/sw_cstage.tcl draws the cell from the template: the keeper at the left,
the C-element stacks in the middle and the R inverter at the right, so that
F's pin ends before Y's starts on the forward track and Y's before R's on the
reverse track. Every PMOS gate lies in the template's p-gate band, so the pSD
band is exactly the kit's.
