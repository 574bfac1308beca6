sw_norl and sw_norr
===================

NOR ring stages, Left (sw_norl) and Right (sw_norr). Both make the two
handshake decisions with static NOR2 gates. Local inverters give fb from F
and rb from R; S = NOR(F, rb) sets Y and Z = NOR(fb, R) resets it. The node yb
that drives the output inverter is pulled low by a short-channel NMOS gated by
S and pulled high by a short-channel PMOS gated by zb, the output of a small
inverter on Z, so neither Y edge waits on a weak device. A cross-coupled pair
with long-channel PMOS only keeps yb between decisions, and the output
inverter keeps the outside load off it. Each NOR gate has an internal node
between its two series PMOS, KS in the set gate and KZ in the reset gate; both
are pins, for the K-node control slice that abuts the right edge.

The two cells have the same function, pins, size and devices. They differ
only in the order of the two series PMOS in both NOR gates:

.. list-table::
   :header-rows: 1

   * - Cell
     - Set gate, PMOS at VDD / at S
     - Reset gate, PMOS at VDD / at Z
     - K during a wait
   * - sw_norl (Left)
     - F / rb
     - fb / R
     - decays through the lower PMOS, which has gate and drain low
   * - sw_norr (Right)
     - rb / F
     - R / fb
     - held at VDD by the upper PMOS

A wait starts when the reverse-derived input (rb in the set gate, R in the
reset gate) falls and ends when the forward-derived one (F or fb) falls. In
sw_norl the upper PMOS must recharge K before the gate output can rise, so the
longer the wait, the later the decision: the drafting mechanism of Drafting in
Self-Timed Circuits ("The Behavior of the Internal Node in the NOR Gate Causes
Drafting"). sw_norr is the Right configuration of the same poster.

Function
--------

Y = NOT C(F, NOT R), as for sw_cstage (doc/cells/sw_cstage.rst): Y falls
when F = 1 and R = 0, rises when F = 0 and R = 1, and holds otherwise. The
Verilog models verilog/sw_norl.v and verilog/sw_norr.v give the same table as
a primitive, with the typical corner's delays at the ring-neighbour point in a
specify block, and leave KS and KZ undriven; signoff's logic check runs with
KS and KZ open (the bias key in signoff/swdraft.toml), because they carry no
logic.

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
     - x 0 to 1.725 (sw_norl), 0 to 2.535 (sw_norr); y 1.155 to 1.365
   * - R
     - input
     - Metal2, reverse track
     - x 10.39 to 13.44 (sw_norl), 8.57 to 13.44 (sw_norr); y 2.415 to 2.625
   * - Y
     - output
     - Metal2, both tracks
     - forward: x 7.07 to 13.44; reverse: x 0 to 7.37
   * - KS
     - analog
     - Metal3, KS track
     - x 1.83 to 13.44, y 2.835 to 3.045
   * - KZ
     - analog
     - Metal2, KZ track
     - x 9.73 to 13.44, y 2.835 to 3.045
   * - VDD
     - power
     - Metal1
     - top rail, 0.44 wide, centred on y 3.78
   * - VSS
     - ground
     - Metal1
     - bottom rail, 0.44 wide, centred on y 0

Left without a control slice, KS and KZ stay open. When two ring stages
abut, the K tracks of the left one meet nothing on the right one's edge, whose
K tracks start well inside it.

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

The devices and wiring lie between x = 0.30 and 11.61 um; the rest of the
ring-stage width carries the tracks to the right edge. The kit has no NOR
decision stage. Built from its cells (two sg13g2_inv_1 for fb and rb, two
sg13g2_nor2_1 for S and Z, two more as a set-reset latch, and sg13g2_inv_1 on
the output) it would be 12.00 um wide, 45.36 um2; that is a sum of the kit's
widths, not a layout we drew.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - W (um)
     - L (um)
   * - Mfp, Mfn
     - F inverter, fb
     - 0.4, 0.7
     - 0.13
   * - Mrp, Mrn
     - R inverter, rb
     - 0.4, 0.3
     - 0.13
   * - Msp1, Msp2
     - set gate series PMOS, at VDD and at S
     - 0.5
     - 0.13
   * - Msn1, Msn2
     - set gate NMOS
     - 0.3
     - 0.13
   * - Mzp1, Mzp2
     - reset gate series PMOS, at VDD and at Z
     - 0.8
     - 0.13
   * - Mzn1, Mzn2
     - reset gate NMOS
     - 0.3
     - 0.13
   * - Mzip, Mzin
     - Z inverter, zb
     - 0.3, 0.8
     - 0.13
   * - Mset
     - pulls yb low while S is high
     - 0.5
     - 0.13
   * - Mreset
     - pulls yb high while zb is low
     - 1.2
     - 0.13
   * - Mksp, Mksn
     - keeping pair, sense inverter
     - 0.15
     - 0.5, 0.13
   * - Mkfp
     - keeping pair, feedback PMOS
     - 0.15
     - 0.5
   * - Mkfn1, Mkfn2
     - keeping pair, feedback NMOS, a stack of two
     - 0.15
     - 0.13
   * - Mop, Mon
     - output inverter
     - 0.8, 0.96
     - 0.13

The reset path has two more inversions than the set path (the F inverter and
the Z inverter), so the sizes skew the two: the Z gate and the Z inverter's
NMOS are wide, and the output inverter's NMOS is wider than its PMOS. Mset is
0.5 um so that the F to Y rise and fall delays stay within 10 % of each other
after extraction, where the rise had been the slower by 12.7 % at tt and 14 %
at ss with Mset at 0.36 um (ngspice runs of bench/nor.sp on signoff's
extraction with each stage on its own drivers, made while sizing). On the
schematic the same sizes make the rise the faster, by 8.8 % at tt
(doc/reports/nor_stage.rst). Channel lengths follow sw_cstage: only the
keeping pair has long PMOS, and its NMOS stay at 0.13 um.

Measured figures
----------------

All from the ``signoff run signoff/swdraft.toml`` of the CI run of commit
0f3a6a0, the first with KS on Metal3, on the netlists from signoff's
extraction, at tt (1.2 V, 25 C) and ss (1.08 V, 125 C). bench/nor.sp gives
each stage its own F and R, each edge shaped by an sg13g2_inv_1, and loads
each Y with the F input of a next and the R input of a previous stage of the
same kind. In each of four cycles R rises, F falls one wait later, R falls
1 ns after that and F rises one wait later again; the waits are 0.2, 0.5, 1
and 2 ns. The nominal gate delay comes from bench/delay.sp in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - sw_norl tt
     - sw_norl ss
     - sw_norr tt
     - sw_norr ss
     - Row
   * - F falling to Y rising, 2 ns wait
     - 198.9 ps
     - 322.0 ps
     - 187.8 ps
     - 304.0 ps
     - delay_norl_rise, delay_norr_rise
   * - F rising to Y falling, 2 ns wait
     - 206.0 ps
     - 331.4 ps
     - 201.6 ps
     - 324.9 ps
     - delay_norl_fall, delay_norr_fall
   * - rise against fall, worst of the four waits
     - 3.9 %
     - 5.6 %
     - 7.1 %
     - 6.7 %
     - delay_norl_match, delay_norr_match (at most 10 %)
   * - mean F to Y delay, in nominal gate delays
     - 5.00
     - 5.12
     - 4.81
     - 4.93
     - (40.5 ps at tt, 63.7 ps at ss)
   * - F to S after waits of 0.2, 0.5, 1 and 2 ns
     - 55.4, 57.6, 58.3, 58.9 ps
     - 82.2, 91.5, 93.5, 94.9 ps
     - 44.1, 44.0, 44.0, 44.0 ps
     - 72.2, 71.4, 71.3, 71.3 ps
     - delay_norl_set_drift, delay_norr_set_drift (2 ns less 0.2 ns)
   * - F to Z after the same waits
     - 83.9, 84.3, 84.7, 85.1 ps
     - 136.2, 135.4, 136.3, 137.0 ps
     - 79.5, 78.8, 78.8, 78.8 ps
     - 133.5, 127.5, 127.4, 127.4 ps
     - delay_norl_reset_drift, delay_norr_reset_drift
   * - KS at the end of the waits
     - 569, 478, 443, 416 mV
     - 678, 479, 428, 392 mV
     - 1183, 1183, 1183, 1183 mV
     - 1055, 1065, 1065, 1065 mV
     - printed by the bench
   * - KZ at the end of the waits
     - 512, 467, 440, 415 mV
     - 506, 448, 415, 385 mV
     - 1204, 1204, 1204, 1204 mV
     - 1083, 1084, 1084, 1084 mV
     - printed by the bench

In sw_norl the F to S delay grows by 3.5 ps at tt and 12.6 ps at ss from the
0.2 ns to the 2 ns wait, as KS decays; in sw_norr it does not grow. The F to Z
delay of sw_norl grows less, 1.2 and 0.9 ps. At ss the reset of sw_norr is
6 ps slower after the 0.2 ns wait than after the longer ones, and its KS
reads 1055 mV there: in the Right order each gate's K decays during the other
gate's wait, and 0.2 ns is not quite enough at ss to recharge it. In a ring of
17 stages with three tokens the reverse input leads by about 11/3 forward
delays, some 0.75 ns at tt and 1.2 ns at ss, past that range.

The schematic netlists, which carry no junction or wiring capacitance, give a
far smaller effect: the F to S delay of sw_norl grows by 0.8 ps at tt and
2.2 ps at ss over the same waits, and the stage delays are about 30 % shorter
(doc/reports/nor_stage.rst). After extraction the K nodes carry wiring: in
sw_norl KS 1.4 fF and KZ 1.2 fF, 0.06 fF of it between them, and in sw_norr
1.4 fF each (signoff extract at commit a64b6f8). With that capacitance K
decays over the whole range of waits instead of within the first 0.2 ns, so
the extracted cells show the delay change the study looks for. In every wait
one of the two K nodes is held at VDD by its upper PMOS and only the other
can decay, so the coupling between them only adds to their capacitance.

The first layout ran KS on Metal2 beside KZ, where it carried 2.9 fF, 0.9 fF
of it to KZ, and KZ 1.9 to 2.1 fF. In the run of commit f8008b4 on that
layout the F to S delay of sw_norl grew by 7.6 ps at tt and 26.5 ps at ss
over the waits. KS left that track because the power grid's rail vias came
too near it in the routed block (design review, row 19), and the set drift
roughly halved with its capacitance.

Timing and power
----------------

The Liberty of both cells (lib/tt/swdraft_tt.lib and lib/ss/swdraft_ss.lib)
is written as for sw_cstage (doc/cells/sw_cstage.rst, Timing and power): the
kit's grid, units and thresholds, a statetable, and each arc measured with
the other input settled 5 ns before the edge, and 40 ns more for each pF of
load. For sw_norl that settling time matters, because K keeps decaying while
the other input stands. The tables give the delay after a long wait; in a
ring, where R leads F by about 1 ns, the Left stage is faster by about the set
drift that the NOR bench shows under Measured figures (design review, row 18).
KS and KZ are inout pins with no timing.

sw_norl
~~~~~~~

.. include:: timing/sw_norl.rst

sw_norr
~~~~~~~

.. include:: timing/sw_norr.rst

Cross-checks and faults
-----------------------

tests/nor_stage.test runs bench/nor.sp at tt on the schematic netlists and
reads the same raw file with numpy (tools/nor_xcheck.py), which finds each
cycle from the R edges on its own; delays agree within 0.5 ps and K within
5 mV. The deck's measurement code and the numpy reading are also run on
waveforms with hand-chosen figures, with the worst imbalance first in one cell
and last in the other. tests/faults/nor_left_to_right.patch draws sw_norl with
the Right order; signoff's lvs of sw_norl against the Left schematic fails on
the four series PMOS, and the faults check reports it caught.

Layout
------

magic/nor_stage.tcl draws both cells from the template; magic/sw_norl.tcl and
magic/sw_norr.tcl only name the order. Left to right: the F inverter, the set
gate, the set and reset drivers, the keeping pair, the output inverter, the Z
inverter, the reset gate and the R inverter. F's pin ends at the set gate and
R's starts at the reset gate, so Y reaches both tracks from the output
inverter in the middle. n strips sit on the VSS side of their band and p
strips on the VDD side, which leaves room between them for Metal1 and for the
poly contacts of the gates. fb, rb, zb and yb cross the cell on Metal2 lanes
between the tracks (y = 2.10, 1.68, 0.84 and 2.94 um), inside the cell only.
In the set gate each input's poly contact lies outside its own column, F's
under the forward track and rb's under its lane, each with a Via1 stacked on
it; in the reset gate the inputs reach their columns by poly in the gap
between the strips. Swapping the order moves only those contacts. KS rises
from the set gate through a Via1 and Via2 stack to its Metal3 track, which
runs above the KZ track (doc/template.rst, Tracks). Every PMOS gate lies in the template's
p-gate band, so the pSD band is exactly the kit's.
