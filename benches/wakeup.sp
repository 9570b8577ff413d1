stim wakeup: enable rises with code 511 and the anodic phase on, 3 kohm and 1 uF
.param code = 511 rload = 3k
.param enable_on = 2u enable_off = 1 anodic_on = 1u anodic_off = 1 cathodic_on = 1 cathodic_off = 2
.param avdd_start = {vdd} avdd_on = 1 avdd_rise = 1u
.param dvdd_start = {vlogic} dvdd_on = 1 dvdd_rise = 1u dvdd_off = 2 dvdd_fall = 1u
.include $ROOT/benches/sink_harness.inc
.options reltol=1e-4

.control
set num_threads=1
save i(vsense) v(enable) v(dvdd)
tran 10n 62u 0 40n

* waveform for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata wakeup_wave.txt i(vsense) v(enable)

* release of enable at the pin, half the logic supply
let release = vecmin(time + 1 * (v(enable) lt 0.5 * v(dvdd)))

* final value: the settled load current late in the phase, 40 to 60 us after release
let last = length(time) - 1
let early = (time ge release + 40u) * (time lt release + 50u)
let late = (time ge release + 50u) * (time le release + 60u)
let charge_early = integ(i(vsense) * early)
let span_early = integ(early)
let charge_late = integ(i(vsense) * late)
let span_late = integ(late)
let mean_early = charge_early[last] / span_early[last]
let mean_late = charge_late[last] / span_late[last]
let final = 0.5 * (mean_early + mean_late)
let drift = abs(mean_late - mean_early)

* last time the load current is more than 1 LSB from its final value
let deviation = abs(i(vsense) - final)
let leave = vecmax((deviation gt 2u) * time)

* a final value that still drifts by a quarter LSB, or no current at all, prints the run length
let run = (time[last] - release) * 1e6
let valid = (drift lt 0.5u) * (final gt 500u)
let settle = valid * (leave - release) * 1e6 + (1 - valid) * run
* overshoot: peak load current, and charge above the final current until it settles
let window = (time ge release) * (time le leave)
let peak = vecmax(i(vsense) * window) * 1e6
let above = (i(vsense) gt final) * window
let excess = integ((i(vsense) - final) * above)
let excess_nc = excess[last] * 1e9

echo "release of enable at $&release s"
echo "load current 40 to 50 us after release $&mean_early A, 50 to 60 us $&mean_late A"
echo "settle_us = $&settle"
echo "peak_ua = $&peak"
echo "excess_charge_nc = $&excess_nc"
.endc
.end
