# the B inputs of stages 0 to 2 close each stage's loop with its successor, and the free nets to them are off the lreq to rreq path.
# OpenSTA breaks loops before it applies set_disable_timing, so these inputs are disconnected rather than disabled.
disconnect_pin {free[0]} stage0/B
disconnect_pin {free[1]} stage1/B
disconnect_pin {free[2]} stage2/B
