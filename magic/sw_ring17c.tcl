# C-element study ring

source [file join [file dirname [info script]] tile.tcl]

set errors [tile::ring sw_ring17c sw_cstage]
