stim dvdd_loss: DVDD falls 15 us into an anodic phase at code 511, every input with it, 3 kohm and 1 uF
.param code = 511 rload = 3k
.param enable_on = 1u enable_off = 1 anodic_on = 15u anodic_off = 1 cathodic_on = 1 cathodic_off = 2
.param avdd_start = {vdd} avdd_on = 1 avdd_rise = 1u
.param dvdd_start = {vlogic} dvdd_on = 10n dvdd_rise = 10n dvdd_off = 30u dvdd_fall = 1u
.include $ROOT/benches/sink_harness.inc
.options reltol=1e-4

.control
set num_threads=1
save i(vsense) v(dvdd) v(avdd) v(xdut.enable_hv) v(xdut.xenable.ready) v(xdut.xchannel.anodic_hv) v(xdut.xenable.dvdd_lost)

* first case DVDD falls in 1 us, second case in 100 us, judged from 10 us after it crosses 1 V
let case = 1
while case le 2
  if case eq 1
    tran 10n 90u 0 100n
  else
    alterparam dvdd_fall = 100u
    reset
    tran 10n 190u 0 100n
  end

  * the phase must deliver before DVDD falls
  let last = length(time) - 1
  let phase = (time ge 25u) * (time lt 30u)
  let phase_charge = integ(i(vsense) * phase)
  let phase_span = integ(phase)
  let phase_mean = phase_charge[last] / phase_span[last]
  echo "case $&case: load current before DVDD falls $&phase_mean A"

  * dvdd crossing 1 V, and the electrode and enable_hv from 10 us after that
  let lost = vecmin(time + 1 * ((v(dvdd) gt 1) + (time lt 30u)))
  let after = time ge lost + 10u
  let electrode_peak = vecmax(abs(i(vsense)) * after)
  let enable_peak = vecmax(v(xdut.enable_hv) * after)
  let below = vecmax(time * (abs(i(vsense)) ge 1u))
  let enable_drop = vecmin(time + 1 * ((v(xdut.enable_hv) gt 0.5 * v(avdd)) + (time lt 30u)))
  let dvdd_trip = vecmax(v(dvdd) * (time ge enable_drop))
  echo "case $&case: dvdd below 1 V at $&lost s, enable_hv below half AVDD at $&enable_drop s, with DVDD at $&dvdd_trip V"
  echo "case $&case: electrode last at or above 1 uA at $&below s, enable_hv peak from 10 us later $&enable_peak V"

  let electrode_ua = electrode_peak * 1e6
  if phase_mean gt 0.9 * 1022u
    echo "electrode_ua = $&electrode_ua"
  else
    echo "the phase did not deliver before DVDD fell, so electrode_ua is not printed"
  end
  let case = case + 1
end
.endc
.end
