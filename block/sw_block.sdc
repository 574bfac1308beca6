current_design sw_block

# no clock: the rings are self-timed
set_load 0.005 [all_outputs]
