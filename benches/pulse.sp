stim pulse: biphasic pulses timed by the phase sequencer, 3 kohm and 1 uF
.param rload = 3k
.param avdd_start = {vdd} avdd_on = 1 avdd_rise = 1u
.param dvdd_start = {vlogic} dvdd_on = 1 dvdd_rise = 1u dvdd_off = 2 dvdd_fall = 1u
.csparam train = 1 phase = 50 gap = 10 rest = 4 stop = 135u whole = 1
.include $ROOT/benches/sink_core.inc
.options reltol=1e-4

* sequencer clock at 1 MHz, a reset pulse and a start request
.param period = 1u
.csparam period = 1u
vclock clock 0 pulse(0 1 0.5u 5n 5n {0.5 * period - 5n} {period})
vreset reset 0 pwl(0 1 0.2u 1 0.21u 0 0.4u 0 0.41u 1)
vstart start 0 pwl(0 0 1.2u 0 1.21u 1)
ainputs [clock reset start] [clock_d reset_d start_d] to_logic
.model to_logic adc_bridge(in_low = 0.5 in_high = 0.5)

* the sequencer in Icarus, its outputs to the pin drivers with 5 ns edges
asequencer [clock_d reset_d start_d] [enable_d anodic_d cathodic_d code8_d code7_d code6_d code5_d code4_d
+ code3_d code2_d code1_d code0_d busy_d] sequencer
.model sequencer d_cosim simulation = "ivlng" sim_args = ["sequencer.vvp"]
aoutputs [enable_d anodic_d cathodic_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [enable_state anodic_state cathodic_state code_state8 code_state7 code_state6 code_state5 code_state4
+ code_state3 code_state2 code_state1 code_state0] to_level
.model to_level dac_bridge(out_low = 0 out_high = 1 out_undef = 0 t_rise = 5n t_fall = 5n)

.control
set num_threads=1
save i(vsense) v(xdut.out) v(enable_state) v(anodic_state) v(cathodic_state)
tran 10n $&stop

* waveform for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata pulse_wave.txt i(vsense) v(xdut.out)

let last = length(time) - 1
let phase_time = phase * period
let anodic_on = v(anodic_state) gt 0.5
let cathodic_on = v(cathodic_state) gt 0.5
let first = vecmin(time + 1 * (1 - (anodic_on + cathodic_on)))
let spacing = (2 * phase + 1 + gap + max(rest, 1)) * period
let overlap = vecmax(anodic_on * cathodic_on)
echo "first phase at $&first s, both phases asserted at once: $&overlap"

* the first phase's mean over the phase and 4 us after it, edges included, and its settled current
* over the last 10 us before it ends, which is the dc transfer at the phase's electrode voltage; the
* cases that the transfer reads leave 5 us before the second phase
let phase_window = (time ge first) * (time lt first + phase_time + 4u)
let settled_window = (time ge first + phase_time - 11u) * (time lt first + phase_time - 1u)
let charge_phase = integ(i(vsense) * phase_window)
let charge_settled = integ(i(vsense) * settled_window)
let span_settled = integ(settled_window)
let first_mean = charge_phase[last] / phase_time
let first_settled = charge_settled[last] / span_settled[last]
echo "first phase: mean $&first_mean A, settled $&first_settled A"

* each pulse from the middle of the rest before it to the middle of the rest after it, each phase's charge
* by the sign of the electrode current; a case run for its first phase alone judges no pulse
let positive = i(vsense) gt 0
let pulse = 1
if whole eq 0
  let pulse = train + 1
end
while pulse le train
  let begin = first + (pulse - 1) * spacing - 0.5 * max(rest, 1) * period
  let end = first + pulse * spacing - 0.5 * max(rest, 1) * period
  if pulse eq 1
    let begin = 0
  end
  if pulse eq train
    let end = time[last]
  end
  let window = (time ge begin) * (time lt end)
  let charge_anodic = integ(i(vsense) * positive * window)
  let charge_cathodic = integ(i(vsense) * (1 - positive) * window)
  let mean_anodic = charge_anodic[last] / phase_time
  let mean_cathodic = -charge_cathodic[last] / phase_time

  * out in the last microsecond of each phase, and the peak electrode current
  let stop_anodic = vecmax(time * anodic_on * window)
  let stop_cathodic = vecmax(time * cathodic_on * window)
  let out_anodic = vecmin(v(xdut.out) + 100 * ((time lt stop_anodic - 1u) + (time gt stop_anodic)))
  let out_cathodic = vecmin(v(xdut.out) + 100 * ((time lt stop_cathodic - 1u) + (time gt stop_cathodic)))
  let peak = vecmax(abs(i(vsense)) * window)
  echo "pulse $&pulse: out at the end of each phase $&out_anodic V, $&out_cathodic V, peak electrode current $&peak A"

  * a phase low by some percent fails like one high by as much
  let error_anodic = 100 * abs(mean_anodic / 1022u - 1)
  let error_cathodic = 100 * abs(mean_cathodic / 1022u - 1)
  let mismatch = 100 * abs(mean_anodic - mean_cathodic) / mean_anodic
  echo "pulse $&pulse: mean phase current anodic $&mean_anodic A, cathodic $&mean_cathodic A"
  echo "error_pct = $&error_anodic"
  echo "error_pct = $&error_cathodic"
  echo "charge_mismatch_pct = $&mismatch"
  let pulse = pulse + 1
end
.endc
.end
