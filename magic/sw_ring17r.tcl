# sw_ring17r layout: the NOR-Right study ring of 17 sw_norr

source [file join [file dirname [info script]] tile.tcl]

set errors [tile::ring sw_ring17r sw_norr]
