# two channels on today's bias generator with the four precharge buffers, for the kick of a code change
# and of chan_enable on VB1 and on a victim channel
include = "signoff/stim.limits.toml"
name = "stim8-kick"

[library]
cells = ["stim_array", "stim_switches", "stim_ota", "stim_bias", "stim_output", "stim_bridge",
         "stim_level_shifter", "stim_enable", "stim_and", "stim_line_select", "stim_precharge_buffer"]
schematic = "build/{cell}.spice"

[[bench]]
name = "kick"
deck = "benches/stim8_kick.sp"
