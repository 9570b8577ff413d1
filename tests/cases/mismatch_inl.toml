# the model bench without its transistor sweep, for the record of endpoint INL over mismatch samples
include = "signoff/stim.limits.toml"
name = "stim-mismatch-inl"

[library]
cells = ["stim_array", "stim_switches", "stim_ota", "stim_bias", "stim_output", "stim_bridge",
         "stim_level_shifter", "stim_enable"]
schematic = "build/{cell}.spice"

[[cell]]
name = "stim_array"
layout = "build/stim_array.gds"
parasitics = "rc"

[[bench]]
name = "model"
command = "python3 benches/model_run.py --record"
cell = ["stim_array", "stim_switches", "stim_ota", "stim_bias", "stim_output"]
