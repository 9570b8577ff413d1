stim pulse: biphasic pulses timed by the phase sequencer, 3 kohm and 1 uF
.param rload = 3k
.param avdd_start = {vdd} avdd_on = 1 avdd_rise = 1u
.param dvdd_start = {vlogic} dvdd_on = 1 dvdd_rise = 1u dvdd_off = 2 dvdd_fall = 1u
.csparam train = 1 phase = 50 gap = 10 stop = 135u whole = 1 code_first = 511 code_next = 511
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
save i(vsense) i(vavdd) v(xdut.xchannel.out) v(enable_state) v(anodic_state) v(cathodic_state)
tran 10n $&stop

* waveforms for the datasheet's plot and for the first phase's window
set wr_singlescale
set wr_vecnames
wrdata pulse_wave.txt i(vsense) v(xdut.xchannel.out)
wrdata phase_wave.txt i(vsense) v(anodic_state) v(cathodic_state)

let last = length(time) - 1
let phase_time = phase * period
let anodic_on = v(anodic_state) gt 0.5
let cathodic_on = v(cathodic_state) gt 0.5
let phase_on = anodic_on + cathodic_on
let first = vecmin(time + 1 * (1 - phase_on))
let overlap = vecmax(anodic_on * cathodic_on)
echo "first phase at $&first s, both phases asserted at once: $&overlap"

* pulses spaced as the leading phase recurs, and the rest from the end of the first pulse to the next
let lead_anodic = vecmax(anodic_on * (time lt first + 0.5 * phase_time))
let lead_on = lead_anodic * anodic_on + (1 - lead_anodic) * cathodic_on
let spacing = 0
let rest_time = 0
if train gt 1
  let spacing = vecmin(time + 1 * (1 - lead_on * (time gt first + phase_time + 0.5 * period))) - first
  let rest_time = first + spacing - vecmax(time * phase_on * (time lt first + spacing - 0.5 * period))
  echo "pulse spacing $&spacing s, rest $&rest_time s"
end

* each pulse from the middle of the rest before it to the middle of the rest after it, each phase's charge
* by the sign of the electrode current; a case run for its first phase alone judges no pulse
let positive = i(vsense) gt 0
let pulse = 1
if whole eq 0
  let pulse = train + 1
end
while pulse le train
  let begin = first + (pulse - 1) * spacing - 0.5 * rest_time
  let end = first + pulse * spacing - 0.5 * rest_time
  if pulse eq 1
    let begin = 0
  end
  if pulse eq train
    let end = time[last]
  end
  let code = code_next
  if pulse eq 1
    let code = code_first
  end
  let window = (time ge begin) * (time lt end)
  let charge_anodic = integ(i(vsense) * positive * window)
  let charge_cathodic = integ(i(vsense) * (1 - positive) * window)
  let charge_avdd = integ(i(vavdd) * window)
  let mean_anodic = charge_anodic[last] / phase_time
  let mean_cathodic = -charge_cathodic[last] / phase_time
  let delivered = charge_anodic[last] - charge_cathodic[last]
  let drawn = -charge_avdd[last]

  * out in the last microsecond of each phase, and the peak electrode current
  let stop_anodic = vecmax(time * anodic_on * window)
  let stop_cathodic = vecmax(time * cathodic_on * window)
  let out_anodic = vecmin(v(xdut.xchannel.out) + 100 * ((time lt stop_anodic - 1u) + (time gt stop_anodic)))
  let out_cathodic = vecmin(v(xdut.xchannel.out) + 100 * ((time lt stop_cathodic - 1u) + (time gt stop_cathodic)))
  let peak = vecmax(abs(i(vsense)) * window)
  echo "pulse $&pulse at code $&code: out at the end of each phase $&out_anodic V, $&out_cathodic V, peak electrode current $&peak A"
  echo "pulse $&pulse: charge delivered $&delivered C, drawn from AVDD $&drawn C, from $&begin s to $&end s"

  * a phase low by some percent fails like one high by as much; the function rows hold code 511 alone
  let nominal = code * 2u
  let error_anodic = 100 * abs(mean_anodic / nominal - 1)
  let error_cathodic = 100 * abs(mean_cathodic / nominal - 1)
  echo "pulse $&pulse: mean phase current anodic $&mean_anodic A, cathodic $&mean_cathodic A"
  if code eq 511
    echo "error_pct = $&error_anodic"
    echo "error_pct = $&error_cathodic"
  else
    echo "pulse $&pulse: error against code x 2 uA, anodic $&error_anodic %, cathodic $&error_cathodic %"
  end

  * a pulse whose phases are not both within 5 % of its case's code (a code that was not loaded, a
  * missing pulse) is not in the state that its case names, and prints 1e6 %, which fails the row
  let state_right = (error_anodic lt 5) * (error_cathodic lt 5)
  if state_right eq 0
    echo "pulse $&pulse: the phases do not carry code $&code"
    let mismatch = 1e6
  else
    let mismatch = 100 * abs(mean_anodic - mean_cathodic) / mean_anodic
  end
  echo "charge_mismatch_pct = $&mismatch"
  let pulse = pulse + 1
end
.endc
.end
