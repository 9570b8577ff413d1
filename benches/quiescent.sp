stim quiescent: supply current less load current in an anodic phase at code 511
.param code = 511 rload = 3k
.param enable_on = 1u enable_off = 1 anodic_on = 0.5u anodic_off = 1 cathodic_on = 1 cathodic_off = 2
.param avdd_start = {vdd} avdd_on = 1 avdd_rise = 1u
.param dvdd_start = {vlogic} dvdd_on = 1 dvdd_rise = 1u dvdd_off = 2 dvdd_fall = 1u
.include $ROOT/benches/sink_harness.inc
* Gear integration, because trapezoidal ringing after an edge leaves microamperes of
* alternating current on the supply sources.
.options reltol=1e-4 method=gear

.control
set num_threads=1
save i(vsense) i(vavdd) i(vdvdd) i(vavss)
tran 10n 60u 0 100n

* means over 40 to 60 us, after the bias lines have settled
let last = length(time) - 1
let window = (time ge 40u) * (time le 60u)
let span = integ(window)
let avdd_charge = integ(i(vavdd) * window)
let dvdd_charge = integ(i(vdvdd) * window)
let load_charge = integ(i(vsense) * window)
let avss_charge = integ(i(vavss) * window)
let avdd_mean = -avdd_charge[last] / span[last]
let dvdd_mean = -dvdd_charge[last] / span[last]
let load_mean = load_charge[last] / span[last]
let avss_mean = avss_charge[last] / span[last]

* IREF enters at its own pin and leaves through AVSS, so it is not part of the supply current.
* The balance against AVSS checks that no current is missed.
let supply = avdd_mean + dvdd_mean - load_mean
let balance = avss_mean - (avdd_mean + dvdd_mean + 2u)
echo "load $&load_mean A, avdd $&avdd_mean A, dvdd $&dvdd_mean A, avss $&avss_mean A"
echo "unaccounted current $&balance A"

* no figure unless the phase delivers at least 90 % of full scale
let supply_ua = supply * 1e6
if load_mean gt 0.9 * 1022u
  echo "supply_ua = $&supply_ua"
else
  echo "the sink is not delivering, so supply_ua is not printed"
end
.endc
.end
