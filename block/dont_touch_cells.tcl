# Global connection skips instances marked do-not-touch, so the ring stages
# and observation buffers are marked only once the grid has joined their rails.
set_dont_touch [get_cells {*_stage* *_observe}]
