sw_rstage
=========

The reset-loadable ring stage, and the stage of every column of the macro
sw_ring17. Its core is that of sw_norl: local inverters give fb from F and rb
from R, the set gate S = NOR(F, rb) and the reset gate Z = NOR(fb, R) make the
two handshake decisions, and the PMOS of the forward-derived input sits next to
VDD in both gates, so KS and KZ decay during a wait as in sw_norl. KS and KZ
are pins on the same tracks as on sw_norl, for the K-node control slice that
abuts the right edge.

Around that core the stage differs from sw_norl. Y is the latch node itself.
A PMOS gated by sb = NAND(S, run) pulls it high and an NMOS pair gated by Z
and run pulls it low, where run = NOT RST, so both edges come from
short-channel devices. A keeper holds Y between decisions; while RST is high
its sense inverter is cut and a load path drives the keeper's inner node kb
from LD instead, so the keeper writes LD onto Y.

Function
--------

With RST low the stage is sw_norl: Y falls when F = 1 and R = 0, rises when
F = 0 and R = 1, and holds otherwise. With RST high, run is low, so sb stays
high and the pull-down pair is open whatever S and Z do, and the keeper drives
Y to LD from either earlier state.

.. list-table::
   :header-rows: 1

   * - RST
     - LD
     - F
     - R
     - Next Y
   * - 1
     - 0
     - any
     - any
     - 0
   * - 1
     - 1
     - any
     - any
     - 1
   * - 0
     - any
     - 1
     - 0
     - 0
   * - 0
     - any
     - 0
     - 1
     - 1
   * - 0
     - any
     - 1
     - 1
     - Y (hold)
   * - 0
     - any
     - 0
     - 0
     - Y (hold)

The NOR gates keep deciding while RST is high; only their drivers are held
off. So when RST falls, a stage whose F and R enable it fires on RST alone,
and one whose inputs do not enable it keeps the loaded value.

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
     - x 0 to 0.92, y 1.155 to 1.365
   * - R
     - input
     - Metal2, reverse track
     - x 12.025 to 12.96, y 2.415 to 2.625
   * - Y
     - output
     - Metal2, both tracks
     - forward: x 4.60 to 12.96; reverse: x 0 to 4.90
   * - RST
     - input
     - Metal3, RST track
     - x 0 to 12.96, y 1.575 to 1.785
   * - LD
     - input
     - Metal2
     - x 9.525 to 9.825, y 1.995 to 2.625
   * - KS
     - analog
     - Metal3, KS track
     - x 1.38 to 12.96, y 2.835 to 3.045
   * - KZ
     - analog
     - Metal2, KZ track
     - x 11.255 to 12.96, y 2.835 to 3.045
   * - VDD
     - power
     - Metal1
     - top rail, 0.44 wide, centred on y 3.78
   * - VSS
     - ground
     - Metal1
     - bottom rail, 0.44 wide, centred on y 0

F, R, Y, KS and KZ lie on the tracks of sw_norl, so a K-node control slice
abuts either cell alike. RST runs the whole width on its Metal3 track, so the
stages of a macro row share it by abutment. LD is a short Metal2 column under
both load lines of the macro (Metal3 at y 2.10 and 2.52): the tiler ties it to
either line with one Via2, and no other Metal2 lies where those vias land. In
a placed block the router reaches RST and LD like any other pin. The Metal3
tracks at y 0.84, 1.26, 2.10 and 2.52 stay clear across the cell for VB,
KICK and the load lines.

Size
----

.. list-table::
   :header-rows: 1

   * - Width
     - Height
     - Sites
     - Area
     - Transistors
   * - 12.96 um
     - 3.78 um
     - 27 of CoreSite
     - 48.99 um2
     - 32

sw_rstage sets the ring-stage width (doc/template.rst). Its 32 transistors
stand on 17 poly columns: 15 carry an NMOS and a PMOS, Mup is a PMOS alone and
Mlrst an NMOS alone, and the devices span x = 0.11 to 12.835 um. From left
to right: the fb
inverter sharing its supply contacts with the set gate S, the run inverter,
the NAND for sb with Mup on its VDD contact (where the two parts of Y join),
the output drivers, the keeper, the sense and load devices with the LD
column, the reset gate Z and the rb inverter.

Inside the cell fb runs on Metal2 at y 0.84, run at 1.68, rb at 2.10 and z
at 2.52. The lanes were chosen on the extracted netlist (design review, row
31): z beside fb, which falls as z rises, slowed the fall by a fifth, and rb
under Y's track dragged a held Y down whenever R rose. Now z runs beside rb,
which is still when z moves, and Y's forward part has fb beside it, which
moves before Y and the same way.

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
   * - Msp1, Msp2, Msn1, Msn2
     - set gate S, PMOS at VDD (F) and at S (rb), and its NMOS
     - 0.5, 0.5, 0.3, 0.3
     - 0.13
   * - Mzp1, Mzp2, Mzn1, Mzn2
     - reset gate Z, PMOS at VDD (fb) and at Z (R), and its NMOS
     - 0.8, 0.8, 0.3, 0.3
     - 0.13
   * - Mrunp, Mrunn
     - RST inverter, run
     - 0.4, 0.3
     - 0.13
   * - Mbsp, Mbrunp, Mbsn, Mbrunn
     - NAND, sb = NAND(S, run)
     - 0.15, 0.15, 0.7, 0.7
     - 0.13
   * - Mup
     - pulls Y high while sb is low
     - 1.2
     - 0.13
   * - Mdz, Mdrun
     - pull Y low while Z and run are high, Mdz next to Y
     - 0.9
     - 0.13
   * - Mksp, Mksn, Mksrun
     - keeper's sense inverter, kb, cut by run during reset
     - 0.3
     - 0.13
   * - Mkfp, Mkfn
     - keeper's feedback onto Y
     - 1.2, 0.15
     - 0.13
   * - Mkz, Mkrun
     - supply of the feedback PMOS: Mkz cuts it while Z pulls Y low, Mkrun
       keeps it on during reset
     - 0.9, 0.3
     - 0.13
   * - Mlldp, Mlrun, Mlrst, Mlldn
     - load path, kb = NOT LD while RST is high
     - 0.5
     - 0.13

The NOR gates and their sizes are those of sw_norl. Every device here is
short-channel. The keeper's PMOS is wide, so that it pulls Y back quickly
after the set driver's gate couples it above VDD: in sw_norl only a long
PMOS restored the latch node, and the delay kept a memory of the lead
(design review, row 28). Mkz cuts that PMOS while Z pulls Y low, so the two
do not fight. While RST is high Mksrun cuts the sense NMOS, so that the load
PMOS need not overpower it, and the keeper writes NOT kb = LD onto Y. The
slowest load is LD low over a high Y, through Mkfn alone.

Reset and release
-----------------

bench/rstage.tcl runs eight copies of the extracted stage side by side, one
for each LD, each Y before RST rises, and each F and R when it falls, with
the ring neighbours' load on Y. While RST is high, F and R step through every
pair one input at a time. The figures below are from ``signoff run
signoff/swdraft.toml`` on the views of commit 6f712ae (bench rstage), and
doc/reports/rstage.rst gives the same run of the bench with every case.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Row
   * - RST rising to Y at VDD/2, slowest load (LD low over a high Y)
     - 387.8 ps
     - 637.8 ps
     - rstage_load
   * - Y's worst distance from LD while RST is high, from 2 ns after RST rises
     - 7.6 %
     - 7.8 %
     - rstage_reset_high (at most 10 % of VDD)
   * - RST falling to Y rising, F low and R high
     - 224.7 ps
     - 362.9 ps
     - rstage_release_rise
   * - RST falling to Y falling, F high and R low
     - 221.7 ps
     - 361.8 ps
     - rstage_release_fall
   * - Y's distance from its new rail after firing on RST
     - 0.00 %
     - 0.01 %
     - rstage_release_fired (at most 10 %)
   * - Y's worst distance from its loaded rail when RST falls and F and R do
       not enable the stage
     - 2.5 %
     - 2.5 %
     - rstage_release_held (at most 10 %)

RST must stay high for 2 ns. The slowest load pulls Y low through the
keeper's narrow NMOS alone, and at ss it was still 12 % of VDD from its rail
1 ns after RST rose, in a run of the bench that judged Y from 1 ns on the
layout just before the width was cut to 27 sites. doc/reports/rstage.rst
names the case that gives each worst figure.

Measured figures
----------------

From the same signoff run. bench/nor.sp runs sw_rstage, with RST and LD low,
beside sw_norl and sw_norr, each with its own drivers and ring-neighbour
loads; rise and fall are taken after a 2 ns wait, the drifts run from the
0.2 ns to the 2 ns wait, and the imbalance is the worst of the four waits.

.. list-table::
   :header-rows: 1

   * - Figure
     - sw_rstage tt
     - sw_rstage ss
     - less sw_norl, tt
     - less sw_norl, ss
     - Row
   * - F falling to Y rising
     - 186.8 ps
     - 299.3 ps
     - -11.3 ps
     - -21.5 ps
     - delay_rstage_rise
   * - F rising to Y falling
     - 199.4 ps
     - 320.9 ps
     - -5.6 ps
     - -9.0 ps
     - delay_rstage_fall
   * - rise against fall, worst of the four waits
     - 8.3 %
     - 10.4 %
     -
     -
     - delay_rstage_match (at most 10 %; pending at ss)
   * - set drift
     - 3.55 ps
     - 11.91 ps
     - 0.17 ps
     - -0.23 ps
     - delay_rstage_set_drift
   * - reset drift
     - 2.28 ps
     - 11.43 ps
     - 1.21 ps
     - 10.75 ps
     - delay_rstage_reset_drift

sw_rstage is faster than sw_norl on both edges: the fall passes three
inversions (the F inverter, the reset gate and the pull-down pair) instead of
five, and the rise three as before. The fall still carries the z lane from
the reset gate at the right to the drivers in the middle, and at the 0.2 ns
wait at ss rise and fall differ by 10.4 %, over the 10 % of the row; after
the 2 ns wait they differ by 6.9 %. The set drift is sw_norl's. The reset
drift is larger than sw_norl's, most at ss. KZ carries less wiring than in
sw_norl (0.72 fF against 1.11 fF, summed from signoff extract at 6f712ae),
so it may decay further during a wait; we have not run the case that would
separate that from the other differences of the reset path.

History outside K
~~~~~~~~~~~~~~~~~

bench/rstage.tcl also runs sw_norl and sw_rstage at leads of 0.5, 1 and 1.5
times the macro's lead (11/3 of sw_rstage's mean F to Y delay: 711 ps at tt,
1141 ps at ss), once with K free and once with KS and KZ held by sources on
their pins. sw_norl's natural drafting is its change over the leads with K
free less its change with K held.

.. list-table::
   :header-rows: 1

   * - Edge, corner
     - sw_norl natural drafting
     - sw_rstage change, K held
     - Ratio (row: below 1)
   * - rise, tt
     - 1.523 ps
     - 0.000 ps
     - 0.0003 (rstage_held_rise_ratio)
   * - fall, tt
     - 0.613 ps
     - -0.155 ps
     - 0.253 (rstage_held_fall_ratio)
   * - rise, ss
     - 2.923 ps
     - -0.002 ps
     - 0.0006
   * - fall, ss
     - 1.224 ps
     - -0.232 ps
     - 0.190

With K held, sw_norl's rise still moves by 1.1 ps at tt and 1.8 ps at ss
over the leads, the effect that the plan describes; sw_rstage's does not
move by a hundredth of a picosecond.

Against the kit reference stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

bench/kit_stage.sp builds the plan's kit reference stage from sg13g2_inv_1,
nand2_1, o21ai_1, nand2_1 and mux2_1, giving Y = RST ? LD : Yc, and
bench/kit_stage.tcl measures it beside sw_rstage, both extracted, at the same
loads (doc/reports/kit_stage.rst, ``make kit_stage`` at commit 0afdf69).
The load is the kit ring load, the F input of a next and the R input of a
previous kit stage; leakage is the worst of the same six hold and reset
states.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Kit stage
     - sw_rstage
     - Ratio
   * - Area
     - all
     - 47.17 um2 (12.48 um)
     - 48.99 um2 (12.96 um)
     - 1.04
   * - F to Y, Y falling
     - tt
     - 291.6 ps
     - 203.7 ps
     - 0.70
   * - F to Y, Y rising
     - tt
     - 222.5 ps
     - 192.2 ps
     - 0.86
   * - Energy, Y falling
     - tt
     - 26.25 fJ
     - 20.79 fJ
     - 0.79
   * - Energy, Y rising
     - tt
     - 45.24 fJ
     - 52.46 fJ
     - 1.16
   * - Leakage, worst state
     - tt
     - 634.5 pW
     - 403.1 pW
     - 0.64
   * - F to Y, Y falling
     - ss
     - 462.6 ps
     - 326.9 ps
     - 0.71
   * - F to Y, Y rising
     - ss
     - 356.3 ps
     - 306.7 ps
     - 0.86
   * - Energy, Y falling
     - ss
     - 21.04 fJ
     - 16.94 fJ
     - 0.81
   * - Energy, Y rising
     - ss
     - 35.94 fJ
     - 41.83 fJ
     - 1.16
   * - Leakage, worst state
     - ss
     - 3014.8 pW
     - 2213.8 pW
     - 0.73

Both edges are faster than the kit stage's, and the stage leaks less, for
4 % more area; a rising edge costs 16 % more energy, most of it in the wide
pull-up and keeper PMOS. A column of sw_ring17 is sw_rstage with an sw_kctl
on its right. sw_kctl is not drawn; at the 6 to 8 um that the plan
estimates, a column comes to 18.96 to 20.96 um, 1.52 to 1.68 times the kit
stage's 12.48 um.

Timing and power
----------------

The Liberty (lib/tt/swdraft_tt.lib and lib/ss/swdraft_ss.lib) is written as
for sw_norl, with a statetable over F, R, RST and LD and the internal node IQ
declared as an internal pin. The arcs from F and R hold with RST low. RST
rising is a preset arc when LD is high and a clear arc when LD is low; RST
falling is an ordinary arc under F and R, because only a stage that they
enable fires on it. The arcs from LD hold with RST high. Each table is that of
the slowest side state that its when allows.

.. char/datasheet.tcl writes sw_rstage from here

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
Y    output     max_capacitance  123.91   73.56
F    input      capacitance      4.10     3.97
R    input      capacitance      4.02     3.93
RST  input      capacitance      4.83     4.77
LD   input      capacitance      2.24     2.18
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
tt      107.5      8.12       234.4        235.4        190.2        307.3        67.1             70.1             3.43
ss      167.5      7.90       380.9        379.1        306.5        502.1        110.4            113.8            3.39
======  =========  =========  ===========  ===========  ===========  ===========  ===============  ===============  ==========

The tables below give every timing arc of the Liberty against the load, each
at one row of its tables: the grid's input slew nearest the ring-neighbour
slew, so the figures are the Liberty's own, not interpolated. Each arc has a
delay column and a column for the transition of its output. The arcs from F
and R are in the first table of each corner, and those of LD and RST each in a
table of their own. The arcs hold under these conditions: F to Y fall when
!R&!RST, F to Y rise when R&!RST, LD to Y fall when RST, LD to Y rise when
RST, R to Y fall when F&!RST, R to Y rise when !F&!RST, RST to Y fall when !LD
(a clear arc), RST to Y fall when F&!R, RST to Y rise when !F&R and RST to Y
rise when LD (a preset arc).

At tt, input slew 96.6 ps (ring-neighbour slew 107.5 ps); delays and slews in
ps. A load marked * is above the output's max_capacitance.

=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Load (fF)  F to Y fall  Y fall slew  F to Y rise  Y rise slew  R to Y fall  Y fall slew  R to Y rise  Y rise slew
=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
1.0        206.3        69.0         207.5        80.0         161.8        62.4         277.5        80.3
23.4       284.5        164.1        283.2        192.7        239.0        158.9        356.3        192.8
39.0       336.2        231.6        335.3        264.6        290.7        227.9        409.9        264.5
64.8       421.0        343.6        421.7        376.7        375.9        341.7        497.8        376.8
108.0      562.6        525.2        566.4        555.4        517.9        524.6        643.8        555.4
180.0 *    798.3        811.9        807.3        840.8        753.9        811.8        885.6        840.8
300.0 *    1191.0       1275.7       1207.9       1304.2       1146.7       1275.7       1286.9       1304.3
=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========

=========  ============  ===========  ============  ===========
Load (fF)  LD to Y fall  Y fall slew  LD to Y rise  Y rise slew
=========  ============  ===========  ============  ===========
1.0        265.3         134.9        328.6         232.3
23.4       446.3         362.4        669.6         647.3
39.0       568.6         523.3        903.7         936.1
64.8       769.6         790.0        1289.5        1413.5
108.0      1104.9        1236.9       1934.1        2212.9
180.0 *    1662.0        1981.9       3007.8        3545.0
300.0 *    2588.8        3223.6       4796.7        5765.0
=========  ============  ===========  ============  ===========

=========  ======================  ===========  =======================  ===========  =======================  ===========  =====================  ===========
Load (fF)  RST to Y fall when !LD  Y fall slew  RST to Y fall when F&!R  Y fall slew  RST to Y rise when !F&R  Y rise slew  RST to Y rise when LD  Y rise slew
=========  ======================  ===========  =======================  ===========  =======================  ===========  =====================  ===========
1.0        352.6                   122.1        214.1                    71.5         223.5                    80.4         404.9                  230.9
23.4       533.3                   348.8        296.1                    166.2        300.3                    192.8        752.5                  645.6
39.0       654.6                   509.4        348.7                    232.9        353.0                    264.5        987.8                  934.4
64.8       853.9                   775.8        434.3                    344.4        439.8                    376.7        1374.3                 1411.8
108.0      1186.9                  1222.5       576.3                    525.5        585.0                    555.3        2019.2                 2211.2
180.0 *    1742.2                  1967.3       812.3                    811.9        826.2                    840.8        3092.7                 3543.3
300.0 *    2667.9                  3208.8       1205.2                   1275.7       1227.2                   1304.3       4881.3                 5763.3
=========  ======================  ===========  =======================  ===========  =======================  ===========  =====================  ===========

At ss, input slew 174.0 ps (ring-neighbour slew 167.5 ps); delays and slews in
ps. A load marked * is above the output's max_capacitance.

=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Load (fF)  F to Y fall  Y fall slew  F to Y rise  Y rise slew  R to Y fall  Y fall slew  R to Y rise  Y rise slew
=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
1.0        344.4        111.1        345.7        122.0        270.2        100.7        467.6        122.5
23.4       471.8        267.5        462.7        296.6        396.4        259.7        589.4        296.8
39.0       556.9        378.4        543.4        409.2        481.9        373.2        672.4        409.1
64.8       696.9        563.0        676.8        586.9        622.7        560.6        808.2        586.9
108.0 *    930.9        868.2        900.4        869.7        857.5        867.5        1033.8       869.7
180.0 *    1320.6       1350.4       1272.6       1317.8       1247.8       1350.3       1407.6       1317.8
300.0 *    1970.0       2122.1       1891.6       2038.5       1897.5       2122.1       2027.6       2038.5
=========  ===========  ===========  ===========  ===========  ===========  ===========  ===========  ===========

=========  ============  ===========  ============  ===========
Load (fF)  LD to Y fall  Y fall slew  LD to Y rise  Y rise slew
=========  ============  ===========  ============  ===========
1.0        444.6         224.4        559.7         369.5
23.4       741.7         601.6        1106.7        1030.1
39.0       942.7         867.8        1483.1        1489.7
64.8       1273.5        1308.8       2104.1        2249.5
108.0 *    1825.7        2047.6       3142.1        3521.5
180.0 *    2744.0        3279.0       4870.2        5641.1
300.0 *    4271.1        5331.5       7746.3        9173.1
=========  ============  ===========  ============  ===========

=========  ======================  ===========  =======================  ===========  =======================  ===========  =====================  ===========
Load (fF)  RST to Y fall when !LD  Y fall slew  RST to Y fall when F&!R  Y fall slew  RST to Y rise when !F&R  Y rise slew  RST to Y rise when LD  Y rise slew
=========  ======================  ===========  =======================  ===========  =======================  ===========  =====================  ===========
1.0        593.7                   203.3        360.4                    115.2        373.5                    122.6        693.5                  367.2
23.4       890.5                   579.3        494.0                    270.5        492.2                    297.1        1244.1                 1027.5
39.0       1090.4                  845.1        580.5                    380.4        573.7                    409.3        1621.4                 1487.1
64.8       1418.8                  1285.7       721.6                    564.0        708.0                    586.9        2242.5                 2246.9
108.0 *    1967.4                  2024.0       956.4                    868.5        932.3                    869.7        3280.0                 3518.9
180.0 *    2881.7                  3255.0       1346.6                   1350.4       1305.0                   1317.8       5007.7                 5638.5
300.0 *    4406.3                  5307.0       1996.3                   2122.0       1924.1                   2038.5       7886.9                 9170.5
=========  ======================  ===========  =======================  ===========  =======================  ===========  =====================  ===========

Leakage is the Liberty's cell_leakage_power. The energies are the internal
energy of a Y edge that F causes, at the ring-neighbour point.

======  ============  ===========  ===========
Corner  Leakage (pW)  Y rise (fJ)  Y fall (fJ)
======  ============  ===========  ===========
tt      291.3         39.7         20.7
ss      1642.2        32.0         16.9
======  ============  ===========  ===========

The Liberty gives the leakage of each state below, named by its when.

=============  =======  =======
State          tt (pW)  ss (pW)
=============  =======  =======
!F&!R&!RST&Y   311.5    1438.7
!F&!R&!RST&!Y  357.1    2074.0
F&R&!RST&Y     316.8    1552.1
F&R&!RST&!Y    362.4    2187.4
F&!R&!RST&!Y   299.8    1400.8
!F&R&!RST&Y    311.3    1108.1
!F&!R&RST&!LD  309.8    2091.9
!F&!R&RST&LD   237.7    1449.0
!F&R&RST&!LD   292.3    1885.3
!F&R&RST&LD    220.3    1242.3
F&!R&RST&!LD   293.6    1666.4
F&!R&RST&LD    207.4    1126.7
F&R&RST&!LD    315.0    2205.3
F&R&RST&LD     243.0    1562.4
=============  =======  =======

.. char/datasheet.tcl writes sw_rstage up to here
