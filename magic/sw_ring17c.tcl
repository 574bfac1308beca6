# sw_ring17c layout: the C-element study ring of 17 sw_cstage

source [file join [file dirname [info script]] tile.tcl]

set errors [tile::ring sw_ring17c sw_cstage]
