# the A inputs of the stages close each loop with a predecessor. OpenSTA's own breaks fall on the B arcs
# of the rack to ack path, so these inputs are disconnected, and lack, c1 and c2 lose their pin loads.
disconnect_pin merged stage0/A
disconnect_pin lack stage1/A
disconnect_pin c1 stage2/A
disconnect_pin c2 stage3/A

# the gated grants into the acknowledges' A inputs are off the rack to ack path
set_disable_timing -from A -to Y [get_cells {acknowledge1 acknowledge2}]
