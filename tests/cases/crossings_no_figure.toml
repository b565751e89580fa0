include = "tests/cases/crossings_limits.toml"

[[spec]]
name = "loose"
max  = 1
