stim quiescent: supply current less load current in an anodic phase at code 511
.param code = 511 rload = 3k
.param enable_on = 1u anodic_on = 0.5u anodic_off = 1 cathodic_on = 1 cathodic_off = 1
.param dvdd_start = {vlogic} dvdd_on = 1 dvdd_rise = 1u
.include $ROOT/benches/sink_harness.inc
.options reltol=1e-4

.control
set num_threads=1
save i(vsense) i(vavdd) i(vdvdd)
tran 10n 40u

meas tran avdd_mean avg i(vavdd) from = 20u to = 40u
meas tran dvdd_mean avg i(vdvdd) from = 20u to = 40u
meas tran load_mean avg i(vsense) from = 20u to = 40u
let supply = (-avdd_mean - dvdd_mean - load_mean) * 1e6
echo "load current $&load_mean A, avdd $&avdd_mean A, dvdd $&dvdd_mean A"
echo "supply_ua = $&supply"
.endc
.end
