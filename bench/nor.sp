* sw_norl, sw_norr and sw_rstage, set and reset delay against the wait before the F edge

.param tr=20p
vdd vdd 0 {vdd}

* R rises at the start of each cycle and F falls one wait later; R falls 1 ns
* after that and F rises one wait later again. The waits are 0.2, 0.5, 1 and
* 2 ns, and each cycle starts 1 ns after the last F rise. The sources carry R
* and F inverted.
vreverse reverse_source 0 pwl(0 {vdd}
+ 1n {vdd} {1n+tr} 0 2.2n 0 {2.2n+tr} {vdd}
+ 3.4n {vdd} {3.4n+tr} 0 4.9n 0 {4.9n+tr} {vdd}
+ 6.4n {vdd} {6.4n+tr} 0 8.4n 0 {8.4n+tr} {vdd}
+ 10.4n {vdd} {10.4n+tr} 0 13.4n 0 {13.4n+tr} {vdd})
vforward forward_source 0 pwl(0 0
+ 1.2n 0 {1.2n+tr} {vdd} 2.4n {vdd} {2.4n+tr} 0
+ 3.9n 0 {3.9n+tr} {vdd} 5.4n {vdd} {5.4n+tr} 0
+ 7.4n 0 {7.4n+tr} {vdd} 9.4n {vdd} {9.4n+tr} 0
+ 12.4n 0 {12.4n+tr} {vdd} 15.4n {vdd} {15.4n+tr} 0)

* edges shaped by the kit's inverter, one pair a stage
* A stage's input capacitance follows its K nodes, so a shared driver would
* let one stage's waits shape the other's edges.
xreverseleft rl reverse_source vdd 0 sg13g2_inv_1
xforwardleft fl forward_source vdd 0 sg13g2_inv_1
xreverseright rr reverse_source vdd 0 sg13g2_inv_1
xforwardright fr forward_source vdd 0 sg13g2_inv_1
xreverserstage rrs reverse_source vdd 0 sg13g2_inv_1
xforwardrstage frs forward_source vdd 0 sg13g2_inv_1

* stages under test, sw_rstage with RST and LD low
xleft fl rl yl ksl kzl vdd 0 sw_norl
xright fr rr yr ksr kzr vdd 0 sw_norr
xrstage frs rrs yrs ksrs kzrs 0 0 vdd 0 sw_rstage

* ring loads: the F input of a next stage and the R input of a previous one
xleftnext yl 0 yleftnext ksleftnext kzleftnext vdd 0 sw_norl
xleftprevious 0 yl yleftprevious ksleftprevious kzleftprevious vdd 0 sw_norl
xrightnext yr 0 yrightnext ksrightnext kzrightnext vdd 0 sw_norr
xrightprevious 0 yr yrightprevious ksrightprevious kzrightprevious vdd 0 sw_norr
xrstagenext yrs 0 yrstagenext ksrstagenext kzrstagenext 0 0 vdd 0 sw_rstage
xrstageprevious 0 yrs yrstageprevious ksrstageprevious kzrstageprevious 0 0 vdd 0 sw_rstage

.tran 1p 17n
.control
run
let half = v(vdd)[0] / 2
let early_fall = v(vdd)[0] * 0.9
let early_rise = v(vdd)[0] * 0.1
set sides = ( l r rs )
let index = 1

foreach cell left right rstage
  set side = $sides[$&index]
  let edge = 1
  let worst = 0

  foreach wait 200 500 1000 2000
    * delays
    meas tran {$cell}_set_{$wait} trig v(f{$side}) val=$&half fall=$&edge targ v(x{$cell}.s) val=$&half rise=$&edge
    meas tran {$cell}_reset_{$wait} trig v(f{$side}) val=$&half rise=$&edge targ v(x{$cell}.z) val=$&half rise=$&edge
    meas tran {$cell}_rise_{$wait} trig v(f{$side}) val=$&half fall=$&edge targ v(y{$side}) val=$&half rise=$&edge
    meas tran {$cell}_fall_{$wait} trig v(f{$side}) val=$&half rise=$&edge targ v(y{$side}) val=$&half fall=$&edge
    let {$cell}_set_{$wait}_ps = {$cell}_set_{$wait} * 1e12
    let {$cell}_reset_{$wait}_ps = {$cell}_reset_{$wait} * 1e12

    * K at the end of the wait
    * K is read a tenth of the way into the F edge, before the edge couples
    * into it.
    meas tran {$cell}_ks_{$wait} find v(ks{$side}) when v(f{$side})=$&early_fall fall=$&edge
    meas tran {$cell}_kz_{$wait} find v(kz{$side}) when v(f{$side})=$&early_rise rise=$&edge
    let {$cell}_ks_{$wait}_mv = {$cell}_ks_{$wait} * 1e3
    let {$cell}_kz_{$wait}_mv = {$cell}_kz_{$wait} * 1e3

    * worst imbalance
    * ngspice does not substitute {$cell} inside an if condition, so the
    * worst so far is kept in a plain vector.
    let imbalance = 200 * abs({$cell}_rise_{$wait} - {$cell}_fall_{$wait}) / ({$cell}_rise_{$wait} + {$cell}_fall_{$wait})
    if imbalance > worst
      let worst = imbalance
    end

    print {$cell}_set_{$wait}_ps {$cell}_reset_{$wait}_ps {$cell}_ks_{$wait}_mv {$cell}_kz_{$wait}_mv
    let edge = edge + 1
  end

  * the longest wait
  let {$cell}_rise_ps = {$cell}_rise_2000 * 1e12
  let {$cell}_fall_ps = {$cell}_fall_2000 * 1e12
  let {$cell}_set_drift_ps = {$cell}_set_2000_ps - {$cell}_set_200_ps
  let {$cell}_reset_drift_ps = {$cell}_reset_2000_ps - {$cell}_reset_200_ps
  let {$cell}_imbalance_pct = worst
  print {$cell}_rise_ps {$cell}_fall_ps {$cell}_imbalance_pct {$cell}_set_drift_ps {$cell}_reset_drift_ps
  let index = index + 1
end

* sw_rstage less sw_norl
let rstage_minus_left_rise_ps = rstage_rise_ps - left_rise_ps
let rstage_minus_left_fall_ps = rstage_fall_ps - left_fall_ps
let rstage_minus_left_set_drift_ps = rstage_set_drift_ps - left_set_drift_ps
let rstage_minus_left_reset_drift_ps = rstage_reset_drift_ps - left_reset_drift_ps
print rstage_minus_left_rise_ps rstage_minus_left_fall_ps rstage_minus_left_set_drift_ps rstage_minus_left_reset_drift_ps

* raw file for tools/nor_xcheck.py
set filetype=ascii
write nor.raw v(vdd) v(fl) v(rl) v(fr) v(rr) v(frs) v(rrs) v(yl) v(yr) v(yrs) v(ksl) v(ksr) v(ksrs) v(kzl) v(kzr) v(kzrs) v(xleft.s) v(xleft.z) v(xright.s) v(xright.z) v(xrstage.s) v(xrstage.z)
.endc
.end
