include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "skew"
figure = "ac.skew_ps"
max = 50
unit = "ps"
about = "transistors: phase skew"
