include = "signoff/limits.toml"
name = "tiny"

[library]
cells = ["tiny_inverter"]

[[bench]]
name = "tiny_delay"
deck = "benches/tiny_delay.sp"

[[spec]]
name = "tiny_fall"
figure = "tiny_delay.fall_ps"
max = 300
unit = "ps"
cell = "tiny_inverter"

[[spec]]
name = "tiny_fall_sigma"
figure = "tiny_delay.fall_ps"
max = 0.2
unit = "fraction"
samples = 3
statistic = "sigma/mean"
cell = "tiny_inverter"
