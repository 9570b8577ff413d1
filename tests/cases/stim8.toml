# eight channels on one bias generator, judged by the project's own rows, none locked; it moves to signoff/ once
# stim_bias_generator8 and stim_replica are in the project
name = "stim8"
kind = "models"
kit = "sky130"

[models]
no_liberty = "an analog macro whose rows judge transistor-level benches, so it has no Liberty view"

# the corners of the single channel
[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 25
params = {vlogic = 1.8}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 4.5
temp = -10
res = "high"
cap = "high"
params = {vlogic = 1.6}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 5.5
temp = 85
res = "low"
cap = "low"
params = {vlogic = 1.95}

[library]
cells = ["stim_array", "stim_switches", "stim_ota", "stim_bias", "stim_output", "stim_bridge",
         "stim_level_shifter", "stim_enable", "stim_and", "stim_line_select", "stim_precharge_buffer",
         "stim_bias8", "stim_replica_amp", "stim_line_driver", "stim_replica"]
schematic = "build/{cell}.spice"

# the drawn array with its extracted capacitance; its wire resistance, which sets the single channel's
# linearity, is judged in stim.toml, and would cost about six times as much for eight arrays
[[cell]]
name = "stim_array"
layout = "build/stim_array.gds"
parasitics = "c"

# transient benches of the whole macro, longest first

[[bench]]
name = "stim8_crosstalk"
command = "python3 benches/stim8_transient.py crosstalk"
cell = ["stim_array", "stim_switches", "stim_ota", "stim_bias", "stim_output", "stim_bridge",
        "stim_level_shifter", "stim_enable", "stim_and", "stim_line_select", "stim_precharge_buffer",
        "stim_bias8", "stim_replica_amp", "stim_line_driver", "stim_replica"]

[[bench]]
name = "stim8_wakeup"
command = "python3 benches/stim8_transient.py wakeup"
cell = ["stim_array", "stim_switches", "stim_ota", "stim_bias", "stim_output", "stim_bridge",
        "stim_level_shifter", "stim_enable", "stim_and", "stim_line_select", "stim_precharge_buffer",
        "stim_bias8", "stim_replica_amp", "stim_line_driver", "stim_replica"]

[[bench]]
name = "stim8_quiescent"
command = "python3 benches/stim8_transient.py quiescent"
cell = ["stim_array", "stim_switches", "stim_ota", "stim_bias", "stim_output", "stim_bridge",
        "stim_level_shifter", "stim_enable", "stim_and", "stim_line_select", "stim_precharge_buffer",
        "stim_bias8", "stim_replica_amp", "stim_line_driver", "stim_replica"]

[[bench]]
name = "stim8_powerdown"
command = "python3 benches/stim8_transient.py powerdown"
cell = ["stim_array", "stim_switches", "stim_ota", "stim_bias", "stim_output", "stim_bridge",
        "stim_level_shifter", "stim_enable", "stim_and", "stim_line_select", "stim_precharge_buffer",
        "stim_bias8", "stim_replica_amp", "stim_line_driver", "stim_replica"]

# the generator's loops and start-up, rebuilt from its leaves with a probe

[[bench]]
name = "stim8_replica_loop"
deck = "benches/stim8_replica_loop.sp"

[[bench]]
name = "stim8_replica_offset"
deck = "benches/stim8_replica_offset.sp"

[[bench]]
name = "stim8_bias_startup"
deck = "benches/stim8_bias_startup.sp"
as_printed = ["powerdown_ua"]

# dc benches of the whole macro, on nodesets of their own operating point

[[bench]]
name = "stim8_crosstalk_dc"
command = "python3 benches/stim8_run.py crosstalk"
cell = ["stim_array", "stim_switches", "stim_ota", "stim_bias", "stim_output", "stim_bridge",
        "stim_level_shifter", "stim_enable", "stim_and", "stim_line_select", "stim_precharge_buffer",
        "stim_bias8", "stim_replica_amp", "stim_line_driver", "stim_replica"]

[[bench]]
name = "stim8_matching"
command = "python3 benches/stim8_run.py matching"
cell = ["stim_array", "stim_switches", "stim_ota", "stim_bias", "stim_output", "stim_bridge",
        "stim_level_shifter", "stim_enable", "stim_and", "stim_line_select", "stim_precharge_buffer",
        "stim_bias8", "stim_replica_amp", "stim_line_driver", "stim_replica"]

# rows

[[spec]]
name = "stim8_function"
figure = "stim8_wakeup.function_pct"
min = -5
max = 5
unit = "%"
about = "each channel's phase current against 1022 uA, all eight at code 511 in a phase at once, 3 kohm and 1 uF each"

[[spec]]
name = "stim8_crosstalk"
figure = "stim8_crosstalk.crosstalk_pct"
min = -0.1
max = 0.1
unit = "%"
about = "charge error of a victim's 50 us phase at codes 127, 255, 383 and 511 from an aggressor's code change 63 to 64, 0 to 127 or 127 to 511 or its chan_enable rising or falling, the event 0 to 2 us before the phase, in its last 2 us or in its middle, against the phase's charge"

[[spec]]
name = "stim8_wakeup"
figure = "stim8_wakeup.settle_us"
max = 10
unit = "us"
about = "enable to every channel's load current within 1 LSB of final, all eight at code 511 into 3 kohm and 1 uF, and chan_enable to the same for one channel while the bias generator is awake"

[[spec]]
name = "stim8_quiescent"
figure = "stim8_quiescent.supply_ua"
max = 2400
unit = "uA"
about = "supply current less delivered and reference current, awake with every channel off, every channel at code 0 with no phase, and all eight in a phase at code 511"
corners = ["tt"]
reason = "the specification states the quiescent current at the typical corner only"

[[spec]]
name = "stim8_powerdown"
figure = "stim8_powerdown.supply_ua"
max = 8
unit = "uA"
about = "supply current with enable low, every channel enabled at code 511 in a phase"
corners = ["ff_hot"]
reason = "the specification states the power-down current at the fast corner at 85 C"

[[spec]]
name = "stim8_crosstalk_dc"
figure = "stim8_crosstalk_dc.crosstalk_lsb"
min = -0.5
max = 0.5
unit = "LSB"
about = "change of a victim's current, channel 0 and channel 3 at codes 127, 255 and 511, while the other seven go from code 0 to 511"

[[spec]]
name = "stim8_channel_match"
figure = "stim8_matching.match_pct"
min = -1
max = 1
unit = "%"
about = "each channel's full scale against the mean of the eight"
samples = 20
corners = ["tt"]
reason = "matching is judged at the typical corner"

[[spec]]
name = "stim8_inl_mismatch"
figure = "stim8_matching.inl_lsb"
min = -2
max = 2
unit = "LSB"
about = "endpoint INL of every channel at codes 127, 128, 255, 256, 383 and 384"
samples = 20
corners = ["tt"]
reason = "matching is judged at the typical corner"

[[spec]]
name = "stim8_inl_mismatch_sigma"
figure = "stim8_matching.inl_lsb"
max = 1.0
statistic = "sigma"
unit = "LSB"
about = "standard deviation of the endpoint INL at the segment starts over the samples"
samples = 20
corners = ["tt"]
reason = "matching is judged at the typical corner"
stretch = true

[[spec]]
name = "stim8_replica_stability"
figure = "stim8_replica_loop.pm_deg"
min = 45
unit = "deg"
about = "phase margin of each replica loop, opened at its line, with no channel and with eight channels' gates on it"

[[spec]]
name = "stim8_line_conductance"
figure = "stim8_replica_loop.gf_ms"
min = 1
unit = "mS"
about = "output conductance of each line driver at its line loaded by eight channels"

[[spec]]
name = "stim8_replica_offset"
figure = "stim8_replica_offset.offset_mv"
max = 1
samples = 20
statistic = "sigma"
unit = "mV"
about = "standard deviation of each replica amplifier's input offset over 20 mismatch samples"
corners = ["tt"]
reason = "mismatch samples run at the typical corner"

[[spec]]
name = "stim8_bias_startup"
figure = "stim8_bias_startup.settle_us"
max = 6
unit = "us"
about = "enable to every line within 0.5 mV of its level, every replica drain at VREF, eight channels' gates on each line"

[[spec]]
name = "stim8_generator_quiescent"
figure = "stim8_bias_startup.supply_ua"
max = 1000
unit = "uA"
about = "supply current of the awake generator with its 800 uA of replica current, the eight A1 excluded"
corners = ["tt"]
reason = "the current budget of the generator is set at the typical corner"

[[spec]]
name = "stim8_generator_powerdown"
figure = "stim8_bias_startup.powerdown_ua"
max = 2
unit = "uA"
about = "supply current of the generator in power-down"

# planted fault

[[fault]]
patch = "tests/faults/no_precharge.patch"
build = "make netlist"
fails = "spec:stim8_crosstalk"
