# swdraft ring stages in an OpenROAD flow. Sourcing this file pads the stages
# for the placer; source it after the design is loaded in every step that
# legalises placement, since the padding lives in the placer and not in the
# database. Call swdraft::keep_stages once the power grid is in.

namespace eval swdraft {
    variable stages {sw_cstage sw_norl sw_norr sw_rstage}
}

# Ring stages carry Metal2 pins to their side edges. One empty site on each
# side keeps those pins off any neighbour's; two abutted stages would join Y
# of one to F or R of the other.
proc swdraft::pad_stages {} {
    variable stages
    set_placement_padding -masters $stages -left 1 -right 1
}

# A resized, buffered or restructured stage makes a different ring from the
# one characterised and signed off. Global connection skips instances marked
# do-not-touch, so mark them only once the grid has joined their rails.
proc swdraft::keep_stages {} {
    variable stages
    set kept 0
    foreach master $stages {
        set instances [get_cells -hierarchical -filter "ref_name == $master"]
        if {[llength $instances]} {
            set_dont_touch $instances
            incr kept [llength $instances]
        }
    }
    return $kept
}

swdraft::pad_stages
