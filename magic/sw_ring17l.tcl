# sw_ring17l layout: the NOR-Left study ring of 17 sw_norl

source [file join [file dirname [info script]] tile.tcl]

set errors [tile::ring sw_ring17l sw_norl]
