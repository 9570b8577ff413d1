# output_resistance with MA's body on AVSS instead of VX, for comparison only
include = "signoff/stim.limits.toml"
name = "stim-body-avss"

[library]
cells = ["stim_array", "stim_switches", "stim_ota", "stim_bias", "stim_bridge",
         "stim_level_shifter", "stim_enable", "stim_and"]
schematic = "build/{cell}.spice"

[[cell]]
name = "stim_output"
schematic = "build/variants/stim_output_body_avss.spice"

[[bench]]
name = "output_resistance"
command = "python3 benches/dc_run.py benches/output_resistance.sp"
cell = ["stim_array", "stim_switches", "stim_ota", "stim_bias", "stim_output"]
