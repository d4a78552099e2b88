include = "tests/cases/datasheet/demo.limits.toml"

[[spec]]
name = "noise"
figure = "noise.nf_db"
max = 7
stretch = true
unit = "dB"
about = "noise figure"
