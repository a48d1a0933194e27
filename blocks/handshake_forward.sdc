# the B inputs of stages 0 to 2 and of both gates close each loop with a successor, and the nets to them
# are off the req to rreq path. OpenSTA breaks loops before it applies set_disable_timing, so these
# inputs are disconnected rather than disabled.
disconnect_pin {free[0]} stage0/B
disconnect_pin {free[1]} stage1/B
disconnect_pin {free[2]} stage2/B
disconnect_pin idle gate1/B
disconnect_pin idle gate2/B
