# the model bench without its transistor sweep, for the record of endpoint INL over mismatch samples
name = "stim-mismatch-inl"
kind = "models"
kit = "sky130"

[models]
no_liberty = "an analog macro judged by transistor-level benches"

[library]
cells = ["stim_array", "stim_switches", "stim_ota", "stim_bias", "stim_output", "stim_bridge",
         "stim_level_shifter", "stim_enable", "stim_and"]
schematic = "build/{cell}.spice"

[[cell]]
name = "stim_array"
layout = "build/stim_array.gds"
parasitics = "rc"

# the typical corner of the locked limits
[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 25
params = {vlogic = 1.8}

# one ngspice process a sample, so that -j sets the number of cores
[[bench]]
name = "model"
command = "python3 benches/model_run.py --record"
cell = ["stim_array", "stim_switches", "stim_ota", "stim_bias", "stim_output"]
