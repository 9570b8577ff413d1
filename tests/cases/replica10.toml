# level_mismatch and quiescent with ten units in each replica, for comparison only
include = "signoff/stim.limits.toml"
name = "stim-replica10"

[library]
cells = ["stim_switches", "stim_ota", "stim_output", "stim_bridge", "stim_level_shifter", "stim_enable", "stim_and",
         "stim_line_select"]
schematic = "build/{cell}.spice"

[[cell]]
name = "stim_array"
schematic = "build/variants/stim_array_replica10.spice"

[[cell]]
name = "stim_bias"
schematic = "build/variants/stim_bias_replica10.spice"

[[bench]]
name = "level_mismatch"
command = "python3 benches/dc_run.py benches/level_mismatch.sp"
cell = ["stim_array", "stim_switches", "stim_ota", "stim_bias", "stim_output"]

[[bench]]
name = "quiescent"
deck = "benches/quiescent.sp"

[[spec]]
name = "inl_level_mismatch"
figure = "level_mismatch.inl_lsb"
min = -2
max = 2
unit = "LSB"
about = "endpoint INL at codes 127, 128, 255, 256, 383 and 384 in each mismatch sample, OUT at 0.6 V"
samples = 20
corners = ["tt"]
reason = "the replicas and the current mirrors set the INL spread, which the specification's matching rows judge at the typical corner"

[[spec]]
name = "full_scale_mismatch"
figure = "level_mismatch.full_scale_pct"
min = -5
max = 5
unit = "%"
about = "endpoint LSB against 2 uA in each mismatch sample, OUT at 0.6 V"
samples = 20
corners = ["tt"]
reason = "the mirror and replica mismatch sets the full-scale spread, which the specification's matching rows judge at the typical corner"
