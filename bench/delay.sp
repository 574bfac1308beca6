* sw_cstage F to Y delays, the other input settled long before, and the
* nominal gate delay of the kit: sg13g2_inv_1 driving four copies of itself
* A kit inverter shapes each input edge; Y carries the inputs of the next and
* the previous stage, as in a ring.

.param tr=20p
vdd vdd 0 {vdd}
vr r 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+tr} 0 3n 0 {3n+tr} {vdd})
va a 0 pwl(0 {vdd} 1n {vdd} {1n+tr} 0 5n 0 {5n+tr} {vdd})
xdrive f a vdd 0 sg13g2_inv_1
xdut f r y vdd 0 sw_cstage
xnext y 0 ynext vdd 0 sw_cstage
xprevious 0 y yprevious vdd 0 sw_cstage

* nominal gate delay
xshape g a vdd 0 sg13g2_inv_1
xinverter h g vdd 0 sg13g2_inv_1
xload1 l1 h vdd 0 sg13g2_inv_1
xload2 l2 h vdd 0 sg13g2_inv_1
xload3 l3 h vdd 0 sg13g2_inv_1
xload4 l4 h vdd 0 sg13g2_inv_1

.tran 1p 7n
.control
run
let half = v(vdd)[0] / 2
meas tran fall trig v(f) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran rise trig v(f) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran gate_fall trig v(g) val=$&half rise=1 targ v(h) val=$&half fall=1
meas tran gate_rise trig v(g) val=$&half fall=1 targ v(h) val=$&half rise=1
let fall_ps = fall * 1e12
let rise_ps = rise * 1e12
let imbalance_pct = 200 * abs(rise - fall) / (rise + fall)
let gate_ps = (gate_fall + gate_rise) * 0.5e12
let stage_gates = (rise + fall) / (gate_fall + gate_rise)
print fall_ps rise_ps imbalance_pct gate_ps stage_gates
.endc
.end
