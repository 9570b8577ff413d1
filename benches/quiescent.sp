stim quiescent: supply current less load current, awake at code 0 with no phase on and in an anodic phase at code 511
.param rload = 3k
.param avdd_start = {vdd} avdd_on = 1 avdd_rise = 1u
.param dvdd_start = {vlogic} dvdd_on = 1 dvdd_rise = 1u dvdd_off = 2 dvdd_fall = 1u
.include $ROOT/benches/sink_core.inc
* Gear integration, because trapezoidal ringing after an edge leaves microamperes of
* alternating current on the supply sources.
.options reltol=1e-4 method=gear

* enable at 1 us with code 0, as between pulses; code 511 at 31 us and the anodic phase at 35 us
.param edge = 5n load = 31u phase = 35u
venable enable_state 0 pwl(0 0 1u 0 {1u + edge} 1)
vanodic anodic_state 0 pwl(0 0 {phase} 0 {phase + edge} 1)
vcathodic cathodic_state 0 0
vcode0 code_state0 0 pwl(0 0 {load} 0 {load + edge} 1)
vcode1 code_state1 0 pwl(0 0 {load} 0 {load + edge} 1)
vcode2 code_state2 0 pwl(0 0 {load} 0 {load + edge} 1)
vcode3 code_state3 0 pwl(0 0 {load} 0 {load + edge} 1)
vcode4 code_state4 0 pwl(0 0 {load} 0 {load + edge} 1)
vcode5 code_state5 0 pwl(0 0 {load} 0 {load + edge} 1)
vcode6 code_state6 0 pwl(0 0 {load} 0 {load + edge} 1)
vcode7 code_state7 0 pwl(0 0 {load} 0 {load + edge} 1)
vcode8 code_state8 0 pwl(0 0 {load} 0 {load + edge} 1)

.control
set num_threads=1
save i(vsense) i(vavdd) i(vdvdd) i(vavss)
tran 10n 70u 0 100n

* means awake at code 0 over 20 to 30 us, and in the phase over 50 to 70 us, both after the bias lines
* have settled
let last = length(time) - 1
compose window_start values 20e-6 50e-6
compose window_stop values 30e-6 70e-6
let window_index = 0
while window_index lt 2
  let window = (time ge window_start[window_index]) * (time le window_stop[window_index])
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
  let supply_ua = supply * 1e6
  if window_index eq 0
    echo "awake at code 0, no phase: load $&load_mean A, avdd $&avdd_mean A, dvdd $&dvdd_mean A, avss $&avss_mean A"
  else
    echo "anodic phase at code 511: load $&load_mean A, avdd $&avdd_mean A, dvdd $&dvdd_mean A, avss $&avss_mean A"
  end
  echo "unaccounted current $&balance A"

  * a window in another state than the one named, or with current missed, prints 1e6 uA, which fails the row
  let state_right = (window_index eq 0) * (abs(load_mean) lt 1u) + (window_index eq 1) * (load_mean gt 0.9 * 1022u)
  let valid = state_right * (abs(balance) lt 1u)
  if valid eq 0
    echo "the window is not in its state or misses current"
    let supply_ua = 1e6
  end
  echo "supply_ua = $&supply_ua"
  let window_index = window_index + 1
end
.endc
.end
