source [file join [file dirname [info script]] draw.tcl]

# well and substrate ties only
draw::start sw_tapcap [expr {$::template::tapcap_sites * $::template::site_width}] 1 2
property LEFclass "CORE WELLTAP"

set errors [draw::finish $::magdir $::gdsdir $::lefdir]
