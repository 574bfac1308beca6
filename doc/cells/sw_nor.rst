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

KS and KZ are the nodes between the two series PMOS of the set and the reset
gate. Their level follows from the inputs, read from the schematics
(xschem/sw_norl.sch and xschem/sw_norr.sch), and there the two cells differ:

.. list-table::
   :header-rows: 1

   * - F
     - R
     - Y
     - Next Y
     - KS, KZ of sw_norl
     - KS, KZ of sw_norr
   * - 1
     - 0
     - 1
     - 0, reset
     - held, VDD
     - held, VDD
   * - 1
     - 0
     - 0
     - 0
     - held, VDD
     - held, VDD
   * - 0
     - 1
     - 0
     - 1, set
     - VDD, held
     - VDD, held
   * - 0
     - 1
     - 1
     - 1
     - VDD, held
     - VDD, held
   * - 1
     - 1
     - 0 or 1
     - Y, hold
     - decays, VDD
     - VDD, decays
   * - 0
     - 0
     - 0 or 1
     - Y, hold
     - VDD, decays
     - decays, VDD

VDD means that the upper PMOS is on and ties the node to VDD. Held means
that both PMOS are off, so the node keeps its charge. Decays means that the
upper PMOS is off and the lower one joins the node to its gate's output,
which is low; since a PMOS passes a low level poorly, the node sinks slowly
towards a threshold above it (the K rows under Measured figures). In a ring,
R rises after Y has fallen, and F = R = 1 is the wait before the set: KS of
sw_norl decays through it and must be recharged before S can rise, while KS
of sw_norr stays at VDD and its KZ decays instead, to be recharged in the
wait before the reset, F = R = 0.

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
     - x 10.39 to 12.96 (sw_norl), 8.57 to 12.96 (sw_norr); y 2.415 to 2.625
   * - Y
     - output
     - Metal2, both tracks
     - forward: x 7.07 to 12.96; reverse: x 0 to 7.37
   * - KS
     - analog
     - Metal3, KS track
     - x 1.83 to 12.96, y 2.835 to 3.045
   * - KZ
     - analog
     - Metal2, KZ track
     - x 9.73 to 12.96, y 2.835 to 3.045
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

Capacitance of KS and KZ
~~~~~~~~~~~~~~~~~~~~~~~~

The Liberty lists KS and KZ as inout pins with no capacitance, so we take
their load from the extracted netlists that ``make extracted`` (signoff
extract) wrote at commit ba728fd, build/extracted/sw_norl.spice and
build/extracted/sw_norr.spice. Each figure is the sum of every wiring
capacitor that names the pin, whatever net is at its other end, for example
``awk -v pin=KS '/^C/ && ($2 == pin || $3 == pin) {sum += $4} END {print sum}'
build/extracted/sw_norl.spice``.

.. list-table::
   :header-rows: 1

   * - Pin
     - sw_norl (fF)
     - sw_norr (fF)
     - Largest parts, sw_norl and sw_norr (fF)
   * - KS
     - 1.42
     - 1.44
     - to VSS 0.62 and 0.62, to Y 0.23 and 0.23, to VDD 0.20 and 0.20
   * - KZ
     - 1.25
     - 1.41
     - to R 0.71 and 0.92, to VDD 0.20 and 0.20, to VSS 0.11 and 0.11

Both sums hold the 0.06 fF between KS and KZ. They leave out the junctions of
the PMOS pair whose shared diffusion is the node, which the netlists give as
device areas rather than capacitors: KS is the drain of the upper and the
source of the lower PMOS, 0.5 um wide, with 0.095 um2 and 0.88 um of perimeter
on each, and KZ the same for PMOS 0.8 um wide, with 0.152 um2 and 1.18 um.
That part depends on the node's voltage and is in the kit's device models; we
have not summed it.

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
NMOS are wide, and the output inverter's NMOS is wider than its PMOS. Mset
was widened from 0.36 to 0.5 um so that the F to Y rise and fall delays stay
within 10 % of each other after extraction; they do, by 3.9 to 7.1 % (Measured
figures). The figures that showed the rise too slow with Mset at 0.36 um came
from ngspice runs made while sizing, which no commit or make target holds, so
we give none here. On the schematic the same sizes make the rise the faster,
by 8.8 % at tt (``tclsh bench/nor_stage.tcl`` at commit 558956a,
doc/reports/nor_stage.rst). Channel lengths follow sw_cstage: only the keeping
pair has long PMOS, and its NMOS stay at 0.13 um.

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
far smaller effect: the F to S delay of sw_norl grows by 0.8 ps at tt and 2.2
ps at ss over the same waits, and the stage delays are about 30 % shorter (the
same run of bench/nor_stage.tcl at commit 558956a). After extraction the K
nodes carry 1.25 to 1.44 fF of wiring each (Capacitance of KS and KZ, under
Pins), 0.06 fF of it between them. With that capacitance K decays over the
whole range of waits instead of within the first 0.2 ns, so the extracted
cells show the delay change the study looks for. In every wait one of the two
K nodes is held at VDD by its upper PMOS and only the other can decay, so the
coupling between them only adds to their capacitance.

The first layout ran KS on Metal2 beside KZ, where it carried 2.9 fF, 0.9 fF
of it to KZ, and KZ 1.9 to 2.1 fF (``make extracted`` at commit 05581f1, the
last with that layout, summed as for the table under Pins). In ``signoff run
signoff/swdraft.toml`` at commit f8008b4, on that layout, the F to S delay of
sw_norl grew by 7.6 ps at tt and 26.5 ps at ss over the waits (row
delay_norl_set_drift). KS left that track because the power grid's rail vias
came too near it in the routed block (design review, row 19), and the set
drift roughly halved with its capacitance.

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

.. char/datasheet.tcl writes sw_norl from here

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
Y    output     max_capacitance  300.00   285.49
F    input      capacitance      4.11     3.99
R    input      capacitance      4.22     4.13
KS   inout      none
KZ   inout      none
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
tt      66.5       8.34       219.9        225.2        185.3        269.7        54.4             58.1             3.96
ss      103.8      8.12       356.1        366.1        296.9        440.9        91.2             94.9             3.88
======  =========  =========  ===========  ===========  ===========  ===========  ===============  ===============  ==========

The tables below give every timing arc of the Liberty against the load, each
at one row of its tables: the grid's input slew nearest the ring-neighbour
slew, so the figures are the Liberty's own, not interpolated. Each arc has a
delay column and a column for the transition of its output. The arcs hold
under these conditions: F to Y fall when !R, F to Y rise when R, R to Y fall
when F and R to Y rise when !F.

At tt, input slew 96.6 ps (ring-neighbour slew 66.5 ps); delays and slews in
ps.

=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Load (fF)  F to Y fall  Y fall slew  F to Y rise  Y rise slew  R to Y fall  Y fall slew  R to Y rise  Y rise slew
=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
1.0        218.8        27.8         206.0        49.7         181.3        27.5         252.5        49.7
23.4       261.2        74.3         297.6        172.6        225.2        73.8         345.7        172.5
39.0       286.8        107.7        358.2        258.6        251.7        107.1        407.5        258.5
64.8       329.0        163.9        457.3        400.6        294.8        163.8        508.4        400.4
108.0      399.9        259.8        622.2        638.8        366.3        259.6        675.7        638.8
180.0      518.4        420.0        897.2        1037.1       485.3        420.1        953.0        1037.0
300.0      716.2        687.6        1356.4       1702.3       683.5        687.6        1414.1       1702.3
=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========

At ss, input slew 96.6 ps (ring-neighbour slew 103.8 ps); delays and slews in
ps. A load marked * is above the output's max_capacitance.

=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Load (fF)  F to Y fall  Y fall slew  F to Y rise  Y rise slew  R to Y fall  Y fall slew  R to Y rise  Y rise slew
=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
1.0        331.1        44.5         317.9        78.1         271.4        44.1         391.2        77.9
23.4       400.2        121.6        461.5        268.5        343.1        121.0        537.1        268.3
39.0       442.9        177.1        556.3        401.4        387.1        176.5        633.7        401.1
64.8       513.0        270.1        711.4        620.7        458.7        269.9        791.7        620.4
108.0      630.9        428.3        969.4        988.8        577.9        428.2        1053.5       988.6
180.0      828.3        693.2        1399.6       1603.8       776.2        693.2        1487.5       1603.7
300.0 *    1158.0       1135.1       2117.9       2631.6       1106.5       1135.1       2208.9       2631.6
=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========

Leakage is the Liberty's cell_leakage_power. The energies are the internal
energy of a Y edge that F causes, at the ring-neighbour point.

======  ============  ===========  ===========
Corner  Leakage (pW)  Y rise (fJ)  Y fall (fJ)
======  ============  ===========  ===========
tt      243.3         28.9         30.7
ss      1463.2        23.3         24.6
======  ============  ===========  ===========

The Liberty gives the leakage of each state below, named by its when.

========  =======  =======
State     tt (pW)  ss (pW)
========  =======  =======
!F&!R&Y   250.4    1691.5
F&!R&!Y   240.9    951.4
!F&!R&!Y  235.9    1403.4
!F&R&Y    236.1    1411.0
F&R&Y     255.7    1804.9
F&R&!Y    241.1    1516.8
========  =======  =======

.. char/datasheet.tcl writes sw_norl up to here

sw_norr
~~~~~~~

.. char/datasheet.tcl writes sw_norr from here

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
Y    output     max_capacitance  300.00   285.49
F    input      capacitance      4.41     4.29
R    input      capacitance      5.37     5.26
KS   inout      none
KZ   inout      none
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
tt      71.8       9.78       220.1        211.8        205.5        299.4        60.8             65.1             3.43
ss      112.2      9.56       356.2        341.5        332.3        489.8        101.2            105.4            3.38
======  =========  =========  ===========  ===========  ===========  ===========  ===============  ===============  ==========

The tables below give every timing arc of the Liberty against the load, each
at one row of its tables: the grid's input slew nearest the ring-neighbour
slew, so the figures are the Liberty's own, not interpolated. Each arc has a
delay column and a column for the transition of its output. The arcs hold
under these conditions: F to Y fall when !R, F to Y rise when R, R to Y fall
when F and R to Y rise when !F.

At tt, input slew 96.6 ps (ring-neighbour slew 71.8 ps); delays and slews in
ps.

=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Load (fF)  F to Y fall  Y fall slew  F to Y rise  Y rise slew  R to Y fall  Y fall slew  R to Y rise  Y rise slew
=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
1.0        214.1        27.8         185.0        49.3         197.5        27.6         273.9        49.6
23.4       256.2        74.3         275.9        172.4        241.5        73.8         367.2        172.5
39.0       281.8        107.6        336.6        258.6        268.0        107.3        428.8        258.4
64.8       323.9        164.0        436.0        400.5        311.2        163.8        529.5        400.5
108.0      394.7        259.8        601.3        638.8        382.9        259.7        696.7        638.8
180.0      513.1        420.1        876.7        1037.1       502.1        420.1        974.0        1037.1
300.0      710.9        687.6        1336.1       1702.3       700.4        687.6        1435.2       1702.4
=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========

At ss, input slew 96.6 ps (ring-neighbour slew 112.2 ps); delays and slews in
ps. A load marked * is above the output's max_capacitance.

=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Load (fF)  F to Y fall  Y fall slew  F to Y rise  Y rise slew  R to Y fall  Y fall slew  R to Y rise  Y rise slew
=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
1.0        323.2        44.5         281.2        77.7         299.0        44.2         426.6        78.0
23.4       391.9        121.7        423.6        268.2        370.8        121.0        572.5        268.4
39.0       434.4        177.1        518.4        401.3        414.9        176.5        669.0        401.2
64.8       504.4        269.9        673.8        620.7        486.7        269.7        826.7        620.4
108.0      622.2        428.3        932.7        988.8        606.2        428.3        1088.4       988.6
180.0      819.4        693.3        1363.5       1603.9       804.8        693.2        1522.3       1603.9
300.0 *    1148.9       1135.1       2082.2       2631.6       1135.4       1135.2       2244.0       2631.7
=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========

Leakage is the Liberty's cell_leakage_power. The energies are the internal
energy of a Y edge that F causes, at the ring-neighbour point.

======  ============  ===========  ===========
Corner  Leakage (pW)  Y rise (fJ)  Y fall (fJ)
======  ============  ===========  ===========
tt      243.4         29.1         30.1
ss      1463.2        23.4         24.2
======  ============  ===========  ===========

The Liberty gives the leakage of each state below, named by its when.

========  =======  =======
State     tt (pW)  ss (pW)
========  =======  =======
!F&!R&Y   258.2    1652.1
F&!R&!Y   240.6    951.3
!F&!R&!Y  243.7    1364.0
!F&R&Y    236.7    1411.2
F&R&Y     248.0    1844.4
F&R&!Y    233.4    1556.2
========  =======  =======

.. char/datasheet.tcl writes sw_norr up to here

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

.. figure:: pictures/sw_norl.png

   sw_norl from build/gds/sw_norl.gds, rendered by ``make pictures`` at
   commit ba728fd, at 100 pixels a micrometre. The colours are the kit's
   KLayout layer properties: Activ green, GatPoly red, Cont cyan, Metal1 blue,
   Metal2 grey, Metal3 dark red; NWell, pSD and the cell boundary are
   outlines. Each label sits on its pin's shape; the KS and KZ pins are one
   spot at the right edge, KS on Metal3 above KZ on Metal2, so their labels
   are drawn above and below it.

.. figure:: pictures/sw_norr.png

   sw_norr, rendered in the same run and the same way. It differs from
   sw_norl where the inputs reach the gates of the series PMOS, and so in
   where the F and R pins end.
