period_ns = 10.0
edge_ns   = 0.2
rows      = [0, 1, 4
[[part]]
kind = "checkerboard"
