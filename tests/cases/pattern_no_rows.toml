period_ns = 10.0
edge_ns   = 0.2
step_cap_ps = 100
lead_cycles  = 2
flush_cycles = 2

[[part]]
name = "checkerboard"
kind = "checkerboard"
