* sw_cstage F to Y delays, the other input settled long before
* A kit inverter shapes the F edge, and Y carries the inputs of the next
* and the previous stage, as in a ring.

.param tr=20p
vdd vdd 0 {vdd}
vr r 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+tr} 0 3n 0 {3n+tr} {vdd})
va a 0 pwl(0 {vdd} 1n {vdd} {1n+tr} 0 5n 0 {5n+tr} {vdd})
xdrive f a vdd 0 sg13g2_inv_1
xdut f r y vdd 0 sw_cstage
xnext y 0 ynext vdd 0 sw_cstage
xprevious 0 y yprevious vdd 0 sw_cstage

.tran 1p 7n
.control
run
let half = v(vdd)[0] / 2
meas tran fall trig v(f) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran rise trig v(f) val=$&half fall=1 targ v(y) val=$&half rise=1
let fall_ps = fall * 1e12
let rise_ps = rise * 1e12
let imbalance_pct = 200 * abs(rise - fall) / (rise + fall)
print fall_ps rise_ps imbalance_pct
.endc
.end
