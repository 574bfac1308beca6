# NOR stage, Left configuration

source [file join [file dirname [info script]] nor_stage.tcl]

set errors [nor_stage::draw sw_norl left]
