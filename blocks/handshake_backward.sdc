# the A inputs of stages 1 to 3 close each stage's loop with its predecessor, and the arcs from them are off the rack to lack path
set_disable_timing -from A -to Y [get_cells {stage1 stage2 stage3}]
