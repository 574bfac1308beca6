.. This page is written by bench/study.tcl from its runs in build/study, and
.. it is not edited by hand. Change the script and run it again.

Ring study
==========

sw_ring17c, sw_ring17l and sw_ring17r are rings of 17 sw_cstage, sw_norl or
sw_norr stages that hold three tokens. Each run places the tokens at stages 0,
6 and 12 with .ic, as evenly as 17 stages allow, lets the ring run free, and
reads the times at which the tokens pass stage 0. In sw_norl the K nodes decay
while a stage waits, which should draw the tokens together; sw_norr holds K at
VDD, and sw_cstage has no K node.

The page was written by ``tclsh bench/study.tcl -report`` at commit 0219e53.
It ran bench/ring.tcl on the extracted rings for 400 laps at tt and ss, one
ngspice process a run with one thread and at most 6 runs side by side, each in
build/study/CELL_CORNER.

An interval is the time from one token passing stage 0 to the next, averaged
over a lap pair (two consecutive laps, because each token's edge at a stage
flips from lap to lap), and given in nominal gate delays (gd): the mean rise
and fall delay of sg13g2_inv_1 driving four copies of itself, which
bench/delay.sp measures at the same corner. The spread is the largest minus
the smallest interval of a pair over their mean, the drift is the
least-squares slope of that difference over the lap pairs, and the alternation
is the mean change of an interval from one lap to the next. xcheck is the
largest difference between the Tcl interval extractor and the numpy reading of
the same raw file. CPU is that of the ring's ngspice run, and CPU a lap is
that time over the simulated time, times the mean lap.

Results
-------

===========================  =========  =========  =========  =========  =========  =========
Figure                       ring_c tt  ring_c ss  ring_l tt  ring_l ss  ring_r tt  ring_r ss
===========================  =========  =========  =========  =========  =========  =========
Interval 0, first pair (gd)  25.626     26.436     32.427     33.332     31.221     32.072
Interval 1, first pair (gd)  24.745     25.332     34.274     35.279     33.525     34.474
Interval 2, first pair (gd)  21.602     22.207     27.561     28.328     27.270     28.035
Interval 0, last pair (gd)   55.078     8.415      68.069     69.906     30.655     31.508
Interval 1, last pair (gd)   9.152      58.068     13.345     13.816     30.651     31.509
Interval 2, last pair (gd)   8.301      9.421      13.291     13.766     30.669     31.520
Spread, first pair           0.1677     0.1715     0.2136     0.2151     0.2039     0.2043
Spread, last pair            1.9348     1.9624     1.7352     1.7276     0.0006     0.0004
Drift (gd a lap)             5.05e-02   5.28e-02   8.02e-02   6.95e-02   -1.27e-02  -1.29e-02
Alternation (gd)             0.247      0.648      0.952      0.958      0.947      0.964
Lap, first pair (ns)         2.9141     4.7155     3.8166     6.1794     3.7257     6.0290
Lap, last pair (ns)          2.9367     4.8385     3.8345     6.2143     3.7240     6.0262
Lap, first pair (gd)         71.97      73.97      94.26      96.94      92.02      94.58
Lap, last pair (gd)          72.53      75.90      94.70      97.49      91.97      94.54
Gate delay (ps)              40.49      63.74      40.49      63.74      40.49      63.74
Tokens                       3          3          3          3          3          3
Laps                         400        401        400        400        400        400
xcheck (ps)                  0.000      0.000      0.000      0.000      0.000      0.000
CPU (s)                      623        878        2113       3013       2026       2838
CPU a lap (s)                1.55       2.19       5.27       7.51       5.05       7.08
===========================  =========  =========  =========  =========  =========  =========

Plots
-----

.. figure:: ring_c.svg

   Intervals of sw_ring17c at each lap pair, in nominal gate delays.

.. figure:: ring_l.svg

   Intervals of sw_ring17l at each lap pair, in nominal gate delays.

.. figure:: ring_r.svg

   Intervals of sw_ring17r at each lap pair, in nominal gate delays.
