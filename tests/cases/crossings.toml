# the crossings of the specification's ranges that the three sign-off corners leave out, one short bench a block
name = "stim-crossings"
kind = "models"
kit = "sky130"

[models]
no_liberty = "an analog macro judged by transistor-level benches"

[library]
cells = ["stim_array", "stim_switches", "stim_ota", "stim_bias", "stim_output", "stim_bridge",
         "stim_level_shifter", "stim_enable", "stim_and", "stim_line_select"]
schematic = "build/{cell}.spice"

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 4.5
temp = -10
res = "low"
cap = "low"
params = {vlogic = 1.6}

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 4.5
temp = 85
res = "high"
cap = "high"
params = {vlogic = 1.6}

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 4.5
temp = 85
res = "low"
cap = "low"
params = {vlogic = 1.6}

[[corner]]
name = "ff_hot_high"
process = "ff"
vdd = 5.5
temp = 85
res = "high"
cap = "high"
params = {vlogic = 1.95}

[[bench]]
name = "replica_loop"
deck = "benches/replica_loop.sp"

[[bench]]
name = "cascode_loop"
deck = "benches/cascode_loop.sp"

[[bench]]
name = "bias_startup"
deck = "benches/bias_startup.sp"

[[bench]]
name = "power_sequence"
deck = "benches/power_sequence.sp"
as_printed = ["electrode_peak_ua", "supply_ua"]

[[bench]]
name = "powerdown"
deck = "benches/powerdown.sp"

[[bench]]
name = "pulse"
command = "python3 benches/pulse_run.py"
cell = ["stim_array", "stim_switches", "stim_ota", "stim_bias", "stim_output", "stim_bridge",
        "stim_level_shifter", "stim_enable", "stim_and", "stim_line_select"]
