include = "tests/cases/crossings/limits.toml"

[[spec]]
name = "band_step_largest"
figure = "vco.step_8ghz_max_mhz"
max = 49
unit = "MHz"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.14
temp = -40
