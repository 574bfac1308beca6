# A buffer in a ring link makes a different ring from the one characterised
# and signed off, and a resized observation buffer changes the load on
# stage 0, so the flow may touch neither.
set kept_nets {c_out l_out r_out s_out}
foreach kind {c l r s} {
  for {set stage 0} {$stage < 5} {incr stage} {
    lappend kept_nets $kind$stage
  }
}
set_dont_touch [get_nets $kept_nets]
