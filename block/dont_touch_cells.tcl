# Global connection skips instances marked do-not-touch, so the ring stages
# and observation buffers are marked only once the grid has joined their rails.
source [file join [file dirname [file dirname [file normalize [info script]]]] lib swdraft_openroad.tcl]
if {[swdraft::keep_stages] == 0} {
  error "no ring stage found to mark do-not-touch"
}
set_dont_touch [get_cells *_observe]
