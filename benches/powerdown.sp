stim powerdown: supply current after enable falls, code 511 and the anodic phase asserted
.param code = 511 rload = 3k
.param enable_on = 1u enable_off = 11u anodic_on = 0.5u anodic_off = 1 cathodic_on = 1 cathodic_off = 2
.param avdd_start = {vdd} avdd_on = 1 avdd_rise = 1u
.param dvdd_start = {vlogic} dvdd_on = 1 dvdd_rise = 1u dvdd_off = 2 dvdd_fall = 1u
.include $ROOT/benches/sink_harness.inc
* Gear integration, because trapezoidal ringing after an edge leaves microamperes of
* alternating current on the supply sources.
.options reltol=1e-4 method=gear

.control
set num_threads=1
save i(vsense) i(vavdd) i(vdvdd) v(avdd) v(xdut.enable_hv) v(xdut.xchannel.chan_enable_hv)
+ v(xdut.xchannel.anodic_hv) v(xdut.xchannel.code8_hv) v(xdut.xchannel.code0_hv)
tran 10n 31u 0 100n

* awake from 1 to 11 us, so every node has left its operating-point value before power-down
let last = length(time) - 1
let awake = (time ge 2u) * (time le 11u)
let awake_peak = vecmax(i(vsense) * awake)
echo "load current peak while awake $&awake_peak A"

* means over 21 to 31 us, 10 us after enable falls, in two halves to show the decay is over
let first = (time ge 21u) * (time lt 26u)
let second = (time ge 26u) * (time le 31u)
let window = first + second
let span_first = integ(first)
let span_second = integ(second)
let supply_first = integ((i(vavdd) + i(vdvdd)) * first)
let supply_second = integ((i(vavdd) + i(vdvdd)) * second)
let mean_first = -supply_first[last] / span_first[last]
let mean_second = -supply_second[last] / span_second[last]
let load_peak = vecmax(abs(i(vsense)) * window)
echo "supply current 21 to 26 us $&mean_first A, 26 to 31 us $&mean_second A"
echo "load current peak in power-down $&load_peak A"

* the state in the window: enable_hv and the channel's enable low, the anodic phase and code 511 asserted
let outside = 100 * (1 - window)
let enable_low = vecmax(v(xdut.enable_hv) - 0.5 * v(avdd) - outside) lt 0
let enable_low = enable_low * (vecmax(v(xdut.xchannel.chan_enable_hv) - 0.5 * v(avdd) - outside) lt 0)
let anodic_high = vecmin(v(xdut.xchannel.anodic_hv) - 0.5 * v(avdd) + outside) gt 0
let code_high = (vecmin(v(xdut.xchannel.code0_hv) - 0.5 * v(avdd) + outside) gt 0)
let code_high = code_high * (vecmin(v(xdut.xchannel.code8_hv) - 0.5 * v(avdd) + outside) gt 0)
let woke = awake_peak gt 500u

* the larger half, so a current still decaying counts against the row
let supply_ua = 1e6 * ((mean_first gt mean_second) * mean_first + (mean_first le mean_second) * mean_second)
if enable_low * anodic_high * code_high * woke
  echo "supply_ua = $&supply_ua"
else
  echo "the macro did not wake, or an enable is not low, or the inputs are not asserted"
end
.endc
.end
