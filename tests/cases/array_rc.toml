# the sink with the drawn array extracted with its wire resistance, for the runs too long for CI
include = "signoff/stim.limits.toml"
name = "stim-array-rc"

[library]
cells = ["stim_array", "stim_switches", "stim_ota", "stim_bias", "stim_output", "stim_bridge",
         "stim_level_shifter", "stim_enable"]
schematic = "build/{cell}.spice"

[[cell]]
name = "stim_array"
layout = "build/stim_array.gds"
parasitics = "rc"

[[bench]]
name = "output_resistance"
deck = "benches/output_resistance.sp"
