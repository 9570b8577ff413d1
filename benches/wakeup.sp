stim wakeup: enable rises with code 511 and the anodic phase on, 3 kohm and 1 uF
.param code = 511 rload = 3k
.param enable_on = 2u anodic_on = 1u anodic_off = 1 cathodic_on = 1 cathodic_off = 1
.param dvdd_start = {vlogic} dvdd_on = 1 dvdd_rise = 1u
.include $ROOT/benches/sink_harness.inc
.options reltol=1e-4

.control
set num_threads=1
save i(vsense)
tran 5n 32u

* the last time the load current is more than 1 LSB from its end value
let last = length(time) - 1
let final = i(vsense)[last]
let deviation = abs(i(vsense) - final)
let leave = vecmax((deviation gt 2u) * time)
let settle = (leave - 2u) * 1e6
echo "load current at the end: $&final A"
echo "settle_us = $&settle"
.endc
.end
