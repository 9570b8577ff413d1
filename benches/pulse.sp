stim pulse: one biphasic pulse at code 511, 50 us phases, 3 kohm and 1 uF
.param code = 511 rload = 3k
.param enable_on = 1u enable_off = 1
.param anodic_on = 15u anodic_off = 65u cathodic_on = 75u cathodic_off = 125u
.param avdd_start = {vdd} avdd_on = 1 avdd_rise = 1u
.param dvdd_start = {vlogic} dvdd_on = 1 dvdd_rise = 1u dvdd_off = 2 dvdd_fall = 1u
.include $ROOT/benches/sink_harness.inc
.options reltol=1e-4

.control
set num_threads=1
save i(vsense) v(xdut.out)
tran 10n 135u

* each phase's charge over its window, both edges included
let last = length(time) - 1
let anodic = (time ge 15u) * (time lt 75u)
let cathodic = (time ge 75u) * (time le 135u)
let charge_anodic = integ(i(vsense) * anodic)
let charge_cathodic = integ(i(vsense) * cathodic)
let mean_anodic = charge_anodic[last] / 50u
let mean_cathodic = -charge_cathodic[last] / 50u

* out at the end of each phase
let out_anodic = vecmin(v(xdut.out) + 100 * ((time lt 63u) + (time gt 64u)))
let out_cathodic = vecmin(v(xdut.out) + 100 * ((time lt 123u) + (time gt 124u)))
echo "out at the end of each phase: $&out_anodic V, $&out_cathodic V"

* a phase low by some percent fails like one high by as much
let error_anodic = 100 * abs(mean_anodic / 1022u - 1)
let error_cathodic = 100 * abs(mean_cathodic / 1022u - 1)
let mismatch = 100 * abs(mean_anodic - mean_cathodic) / mean_anodic
echo "mean phase current: anodic $&mean_anodic A, cathodic $&mean_cathodic A"
echo "error_pct = $&error_anodic"
echo "error_pct = $&error_cathodic"
echo "charge_mismatch_pct = $&mismatch"
.endc
.end
