period_ns = 10.0
edge_ns   = 0.2
rows      = [0, 1]

[[part]]
name = "march"
kind = "march_c"
