include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.62
temp = 85

[[bench]]
name = "dac_levels"
deck = "dac.sp"

[[bench]]
name = "stack"
deck = "stack.sp"

[[spec]]
name = "full_scale"
figure = "dac_levels.fs_error_pct"
min = -8
max = 8
unit = "%"

[[spec]]
name = "vds"
figure = "stack.vds_error_pct"
max = 20
unit = "%"
