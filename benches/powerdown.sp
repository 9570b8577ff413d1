stim powerdown: supply current with enable low, code 511 and the anodic phase asserted
.param code = 511 rload = 3k
.param enable_on = 1 anodic_on = 0.5u anodic_off = 1 cathodic_on = 1 cathodic_off = 1
.param dvdd_start = {vlogic} dvdd_on = 1 dvdd_rise = 1u
.include $ROOT/benches/sink_harness.inc
.options reltol=1e-4

.control
set num_threads=1
save i(vsense) i(vavdd) i(vdvdd)
tran 10n 20u

meas tran avdd_mean avg i(vavdd) from = 10u to = 20u
meas tran dvdd_mean avg i(vdvdd) from = 10u to = 20u
meas tran load_peak max i(vsense) from = 10u to = 20u
let supply = (-avdd_mean - dvdd_mean) * 1e6
echo "load current peak $&load_peak A"
echo "supply_ua = $&supply"
.endc
.end
