* sw_cstage F to Y delays and switching energy, the other input settled long
* before, and the nominal gate delay and energy of the kit: sg13g2_inv_1
* driving four copies of itself
* A kit inverter shapes each input edge; Y carries the inputs of the next and
* the previous stage, as in a ring.

.param tr=20p
vdd vdd 0 {vdd}
vr r 0 pwl(0 {vdd} 0.5n {vdd} {0.5n+tr} 0 4n 0 {4n+tr} {vdd})
va a 0 pwl(0 {vdd} 2n {vdd} {2n+tr} 0 6n 0 {6n+tr} {vdd})
xdrive f a vdd 0 sg13g2_inv_1
xnext y 0 ynext vdd 0 sw_cstage
xprevious 0 y yprevious vdd 0 sw_cstage

* stage under test
vstage stage_supply 0 {vdd}
xdut f r y stage_supply 0 sw_cstage

* nominal gate delay
xshape g a vdd 0 sg13g2_inv_1
vgate gate_supply 0 {vdd}
xinverter h g gate_supply 0 sg13g2_inv_1
xload1 l1 h vdd 0 sg13g2_inv_1
xload2 l2 h vdd 0 sg13g2_inv_1
xload3 l3 h vdd 0 sg13g2_inv_1
xload4 l4 h vdd 0 sg13g2_inv_1

.tran 1p 8n
.control
run
let supply = v(vdd)[0]
let half = supply / 2

* delays
meas tran fall trig v(f) val=$&half rise=1 targ v(y) val=$&half fall=1
meas tran rise trig v(f) val=$&half fall=1 targ v(y) val=$&half rise=1
meas tran gate_fall trig v(g) val=$&half rise=1 targ v(h) val=$&half fall=1
meas tran gate_rise trig v(g) val=$&half fall=1 targ v(h) val=$&half rise=1
let fall_ps = fall * 1e12
let rise_ps = rise * 1e12
let imbalance_pct = 200 * abs(rise - fall) / (rise + fall)
let gate_ps = (gate_fall + gate_rise) * 0.5e12
let stage_gates = (rise + fall) / (gate_fall + gate_rise)

* energy windows
* Each window runs from 300 ps before an output's VDD/2 crossing to 1 ns after
* it. At both corners it holds the whole input edge that causes the output
* edge, the output edge, the keeper's flip and the leakage over those 1.3 ns;
* nothing is subtracted. The R edges lead the F rise by 1.5 ns and the F fall
* by 2 ns, and fall outside every window.
let lead = 3e-10
let tail = 1e-9
meas tran y_fall_at when v(y)=$&half fall=1
meas tran y_rise_at when v(y)=$&half rise=1
meas tran h_fall_at when v(h)=$&half fall=1
meas tran h_rise_at when v(h)=$&half rise=1
let y_fall_from = y_fall_at - lead
let y_fall_to = y_fall_at + tail
let y_rise_from = y_rise_at - lead
let y_rise_to = y_rise_at + tail
let h_fall_from = h_fall_at - lead
let h_fall_to = h_fall_at + tail
let h_rise_from = h_rise_at - lead
let h_rise_to = h_rise_at + tail

* energies
* A source's branch current flows into its positive node, so the charge a
* supply delivers is minus its integral.
meas tran stage_charge_fall integ i(vstage) from=$&y_fall_from to=$&y_fall_to
meas tran stage_charge_rise integ i(vstage) from=$&y_rise_from to=$&y_rise_to
meas tran gate_charge_fall integ i(vgate) from=$&h_fall_from to=$&h_fall_to
meas tran gate_charge_rise integ i(vgate) from=$&h_rise_from to=$&h_rise_to
let energy_fall_fj = -stage_charge_fall * supply * 1e15
let energy_rise_fj = -stage_charge_rise * supply * 1e15
let gate_energy_fj = -(gate_charge_fall + gate_charge_rise) * supply * 0.5e15

print fall_ps rise_ps imbalance_pct gate_ps stage_gates
print energy_fall_fj energy_rise_fj gate_energy_fj

* raw file for tools/waveform_xcheck.py
set filetype=ascii
write delay.raw v(f) v(y) v(g) v(h) v(stage_supply) v(gate_supply) i(vstage) i(vgate)
.endc
.end
