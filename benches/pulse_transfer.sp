stim pulse_transfer: phase current against the settled current at codes 0, 191 and 511
.param code = 191 rload = 3k
.param enable_on = 1u enable_off = 1
.param anodic_on = 15u anodic_off = 65u cathodic_on = 1 cathodic_off = 2
.param avdd_start = {vdd} avdd_on = 1 avdd_rise = 1u
.param dvdd_start = {vlogic} dvdd_on = 1 dvdd_rise = 1u dvdd_off = 2 dvdd_fall = 1u
.include $ROOT/benches/sink_harness.inc
.options reltol=1e-4

.control
set num_threads=1
save i(vsense)

* one anodic phase a code: its mean over the phase window, edges included, and its settled current
* over the last 10 us, which is the dc transfer at the phase's electrode voltage
let mean = vector(3)
let settled_mean = vector(3)
let index = 0
foreach level 0 191 511
  alterparam code = $level
  reset
  tran 10n 75u
  let last = length(time) - 1
  let window = (time ge 15u) * (time lt 75u)
  let settled = (time ge 54u) * (time lt 64u)
  let charge = integ(i(vsense) * window)
  let charge_settled = integ(i(vsense) * settled)
  let span_settled = integ(settled)
  let mean[index] = charge[last] / 50u
  let settled_mean[index] = charge_settled[last] / span_settled[last]
  let this_mean = mean[index]
  let this_settled = settled_mean[index]
  echo "code $level: phase mean $&this_mean A, settled $&this_settled A"
  let index = index + 1
end

* both transfers relative to their own endpoints
let inl_pulse = (mean[1] - mean[0]) / ((mean[2] - mean[0]) / 511) - 191
let inl_settled = (settled_mean[1] - settled_mean[0]) / ((settled_mean[2] - settled_mean[0]) / 511) - 191
echo "endpoint inl at code 191: phase mean $&inl_pulse LSB, settled $&inl_settled LSB"
let difference = inl_pulse - inl_settled
echo "inl_difference_lsb = $&difference"
.endc
.end
