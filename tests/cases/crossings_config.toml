# Configuration of the crossings tests
include = "tests/cases/crossings_limits.toml"

[library]
cells = ["alpha_cell"]
schematic = "circuits/{cell}.spice"

[[bench]]
name = "alpha"
deck = "tests/cases/crossings_alpha.sp"

[[bench]]
name    = "beta"
deck    = "tests/cases/crossings_beta.sp"
minutes = 5

[[spec]]
name   = "errors"
figure = "beta.errors"
max    = 0
