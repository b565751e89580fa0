period_ns = 10.0
edge_ns   = 0.2

[[part]]
name = "checkerboard"
kind = "checkerboard"
