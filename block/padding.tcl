# Ring stages carry Metal2 pins to their side edges. One empty site on each
# side keeps those pins off any neighbour's; two abutted stages would join Y
# of one to F or R of the other.
set_placement_padding -masters {sw_cstage sw_norl sw_norr} -left 1 -right 1
