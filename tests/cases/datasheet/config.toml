include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "window"
figure = "ripple.rejection_db"
min = 30
max = 90
unit = "dB"
about = "Rejection | both bounds"
