include = "tests/cases/crossings_limits.toml"

[[spec]]
name = "k_spread"
figure = "osc.k_err_pct"
max = 1
unit = "%"

[[spec]]
name = "osc_amplitude_low"
figure = "osc.vpp_osc_v"
min = 0.20
unit = "V"

[[spec]]
name = "osc_amplitude_high"
figure = "osc.vpp_osc_v"
max = 0.30
unit = "V"
