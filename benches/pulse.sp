stim pulse: one biphasic pulse at code 511, 50 us phases, 3 kohm and 1 uF
.param code = 511 rload = 3k
.param enable_on = 1u anodic_on = 15u anodic_off = 65u cathodic_on = 75u cathodic_off = 125u
.param dvdd_start = {vlogic} dvdd_on = 1 dvdd_rise = 1u
.include $ROOT/benches/sink_harness.inc
.options reltol=1e-4

.control
set num_threads=1
save i(vsense) v(xdut.out) v(xdut.enable_hv)
tran 10n 135u

* each phase's charge over its window, both edges included
meas tran charge_anodic integ i(vsense) from = 15u to = 75u
meas tran charge_cathodic integ i(vsense) from = 75u to = 135u
meas tran out_anodic find v(xdut.out) at = 64u
meas tran out_cathodic find v(xdut.out) at = 124u
echo "out at the end of each phase: $&out_anodic V, $&out_cathodic V"

let mean_anodic = charge_anodic / 50u
let mean_cathodic = -charge_cathodic / 50u
let error_anodic = 100 * (mean_anodic / 1022u - 1)
let error_cathodic = 100 * (mean_cathodic / 1022u - 1)
let mismatch = 100 * abs(mean_anodic - mean_cathodic) / mean_anodic
echo "mean phase current: anodic $&mean_anodic A, cathodic $&mean_cathodic A"
echo "error_pct = $&error_anodic"
echo "error_pct = $&error_cathodic"
echo "charge_mismatch_pct = $&mismatch"
.endc
.end
