stim pulse: biphasic pulses at code 511, 50 us phases, 3 kohm and 1 uF, with a 10 us gap and with none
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

* first case 10 us between the phases, second case 20 ns after the anodic input edge
let case = 1
while case le 2
  if case eq 1
    tran 10n 135u
    let stop_anodic = 64u
    let stop_cathodic = 124u

    * waveform for the datasheet's plot
    set wr_singlescale
    set wr_vecnames
    wrdata pulse_wave.txt i(vsense) v(xdut.out)
  else
    alterparam cathodic_on = 65.025u
    alterparam cathodic_off = 115.025u
    reset
    tran 10n 125u
    let stop_anodic = 64u
    let stop_cathodic = 114.025u
  end

  * each phase's charge by the sign of the electrode current, so no window edge cuts a phase
  let last = length(time) - 1
  let positive = i(vsense) gt 0
  let charge_anodic = integ(i(vsense) * positive)
  let charge_cathodic = integ(i(vsense) * (1 - positive))
  let mean_anodic = charge_anodic[last] / 50u
  let mean_cathodic = -charge_cathodic[last] / 50u

  * out in the last microsecond of each phase, and the peak electrode current
  let out_anodic = vecmin(v(xdut.out) + 100 * ((time lt stop_anodic) + (time gt stop_anodic + 1u)))
  let out_cathodic = vecmin(v(xdut.out) + 100 * ((time lt stop_cathodic) + (time gt stop_cathodic + 1u)))
  let peak = vecmax(abs(i(vsense)))
  echo "case $&case: out at the end of each phase $&out_anodic V, $&out_cathodic V, peak electrode current $&peak A"

  * a phase low by some percent fails like one high by as much
  let error_anodic = 100 * abs(mean_anodic / 1022u - 1)
  let error_cathodic = 100 * abs(mean_cathodic / 1022u - 1)
  let mismatch = 100 * abs(mean_anodic - mean_cathodic) / mean_anodic
  echo "case $&case: mean phase current anodic $&mean_anodic A, cathodic $&mean_cathodic A"
  echo "error_pct = $&error_anodic"
  echo "error_pct = $&error_cathodic"
  echo "charge_mismatch_pct = $&mismatch"
  let case = case + 1
end
.endc
.end
