stim power_sequence: avdd up with dvdd absent and every shifter started wrong, then a slow dvdd ramp
.param code = 0 rload = 3k
.param enable_on = 1 enable_off = 2 anodic_on = 1 anodic_off = 2 cathodic_on = 1 cathodic_off = 2
.param avdd_start = 0 avdd_on = 10u avdd_rise = 1m
.param dvdd_start = 0 dvdd_on = 1.5m dvdd_rise = 1m dvdd_off = 1 dvdd_fall = 1m
.include $ROOT/benches/sink_harness.inc
* Gear integration, because trapezoidal ringing after an edge leaves microamperes of
* alternating current on the supply sources.
.options reltol=1e-4 method=gear

* Every shifter leans to its output high, the state that drives the electrode. The run starts at
* AVDD = 0 without an operating point (uic), so nothing solves the preset away, and 0.4 V stays
* below a junction drop until AVDD has risen.
.ic v(xdut.xshift_enable.set) = 0.4 v(xdut.xshift_enable.set_b) = 0
.ic v(xdut.xchannel.xshift_chan_enable.set) = 0.4 v(xdut.xchannel.xshift_chan_enable.set_b) = 0
.ic v(xdut.xchannel.xshift_anodic.set) = 0.4 v(xdut.xchannel.xshift_anodic.set_b) = 0
.ic v(xdut.xchannel.xshift_cathodic.set) = 0.4 v(xdut.xchannel.xshift_cathodic.set_b) = 0
.ic v(xdut.xchannel.xshift_code0.set) = 0.4 v(xdut.xchannel.xshift_code0.set_b) = 0
.ic v(xdut.xchannel.xshift_code1.set) = 0.4 v(xdut.xchannel.xshift_code1.set_b) = 0
.ic v(xdut.xchannel.xshift_code2.set) = 0.4 v(xdut.xchannel.xshift_code2.set_b) = 0
.ic v(xdut.xchannel.xshift_code3.set) = 0.4 v(xdut.xchannel.xshift_code3.set_b) = 0
.ic v(xdut.xchannel.xshift_code4.set) = 0.4 v(xdut.xchannel.xshift_code4.set_b) = 0
.ic v(xdut.xchannel.xshift_code5.set) = 0.4 v(xdut.xchannel.xshift_code5.set_b) = 0
.ic v(xdut.xchannel.xshift_code6.set) = 0.4 v(xdut.xchannel.xshift_code6.set_b) = 0
.ic v(xdut.xchannel.xshift_code7.set) = 0.4 v(xdut.xchannel.xshift_code7.set_b) = 0
.ic v(xdut.xchannel.xshift_code8.set) = 0.4 v(xdut.xchannel.xshift_code8.set_b) = 0

.control
set num_threads=1
save i(vsense) i(vavdd) i(vdvdd) v(avdd) v(dvdd) v(xdut.enable_hv) v(xdut.xenable.ready)
save v(xdut.enable_shifted) v(xdut.xchannel.xshift_chan_enable.set) v(xdut.xchannel.xshift_chan_enable.set_b)
save v(xdut.xshift_enable.set) v(xdut.xshift_enable.set_b) v(xdut.xchannel.xshift_anodic.set) v(xdut.xchannel.xshift_anodic.set_b)
save v(xdut.xchannel.xshift_cathodic.set) v(xdut.xchannel.xshift_cathodic.set_b) v(xdut.xchannel.xshift_code0.set) v(xdut.xchannel.xshift_code0.set_b)
save v(xdut.xchannel.xshift_code1.set) v(xdut.xchannel.xshift_code1.set_b) v(xdut.xchannel.xshift_code2.set) v(xdut.xchannel.xshift_code2.set_b)
save v(xdut.xchannel.xshift_code3.set) v(xdut.xchannel.xshift_code3.set_b) v(xdut.xchannel.xshift_code4.set) v(xdut.xchannel.xshift_code4.set_b)
save v(xdut.xchannel.xshift_code5.set) v(xdut.xchannel.xshift_code5.set_b) v(xdut.xchannel.xshift_code6.set) v(xdut.xchannel.xshift_code6.set_b)
save v(xdut.xchannel.xshift_code7.set) v(xdut.xchannel.xshift_code7.set_b) v(xdut.xchannel.xshift_code8.set) v(xdut.xchannel.xshift_code8.set_b)
tran 1u 2.8m 0 2u uic

* AVDD up and DVDD absent: each latch must still lean to its wrong state (set above set_b by 1 V)
let last = length(time) - 1
let absent = (time ge 1.1m) * (time le 1.5m)
let wrong = 0
let wrong = wrong + (vecmin(v(xdut.xshift_enable.set) - v(xdut.xshift_enable.set_b) + 100 * (1 - absent)) gt 1)
let wrong = wrong + (vecmin(v(xdut.xchannel.xshift_chan_enable.set) - v(xdut.xchannel.xshift_chan_enable.set_b) + 100 * (1 - absent)) gt 1)
let wrong = wrong + (vecmin(v(xdut.xchannel.xshift_anodic.set) - v(xdut.xchannel.xshift_anodic.set_b) + 100 * (1 - absent)) gt 1)
let wrong = wrong + (vecmin(v(xdut.xchannel.xshift_cathodic.set) - v(xdut.xchannel.xshift_cathodic.set_b) + 100 * (1 - absent)) gt 1)
let wrong = wrong + (vecmin(v(xdut.xchannel.xshift_code0.set) - v(xdut.xchannel.xshift_code0.set_b) + 100 * (1 - absent)) gt 1)
let wrong = wrong + (vecmin(v(xdut.xchannel.xshift_code1.set) - v(xdut.xchannel.xshift_code1.set_b) + 100 * (1 - absent)) gt 1)
let wrong = wrong + (vecmin(v(xdut.xchannel.xshift_code2.set) - v(xdut.xchannel.xshift_code2.set_b) + 100 * (1 - absent)) gt 1)
let wrong = wrong + (vecmin(v(xdut.xchannel.xshift_code3.set) - v(xdut.xchannel.xshift_code3.set_b) + 100 * (1 - absent)) gt 1)
let wrong = wrong + (vecmin(v(xdut.xchannel.xshift_code4.set) - v(xdut.xchannel.xshift_code4.set_b) + 100 * (1 - absent)) gt 1)
let wrong = wrong + (vecmin(v(xdut.xchannel.xshift_code5.set) - v(xdut.xchannel.xshift_code5.set_b) + 100 * (1 - absent)) gt 1)
let wrong = wrong + (vecmin(v(xdut.xchannel.xshift_code6.set) - v(xdut.xchannel.xshift_code6.set_b) + 100 * (1 - absent)) gt 1)
let wrong = wrong + (vecmin(v(xdut.xchannel.xshift_code7.set) - v(xdut.xchannel.xshift_code7.set_b) + 100 * (1 - absent)) gt 1)
let wrong = wrong + (vecmin(v(xdut.xchannel.xshift_code8.set) - v(xdut.xchannel.xshift_code8.set_b) + 100 * (1 - absent)) gt 1)
echo "shifters in their wrong state with DVDD absent: $&wrong of 13"

* supply current with DVDD absent, for the record
let span_absent = integ(absent)
let absent_charge = integ(i(vavdd) * absent)
let absent_mean = -absent_charge[last] / span_absent[last]
echo "avdd current with DVDD absent: $&absent_mean A"

* ready and enable_hv over the whole run, and the shifted enable once DVDD is up
let ready_peak = vecmax(v(xdut.xenable.ready))
let enable_peak = vecmax(v(xdut.enable_hv))
let up = time ge 2.6m
let shifted_peak = vecmax(v(xdut.enable_shifted) * up)
echo "peaks: ready $&ready_peak V, enable_hv $&enable_peak V, enable_shifted with both supplies up $&shifted_peak V"
let dvdd_ready = vecmin(v(dvdd) + 100 * ((v(xdut.xenable.ready) lt 0.5 * v(avdd)) + (v(avdd) lt 1)))
let flipped = v(xdut.xshift_enable.set_b) gt v(xdut.xshift_enable.set)
let dvdd_flip = vecmin(v(dvdd) + 100 * ((1 - flipped) + (time lt 1.5m)))
echo "dvdd at which the enable shifter flips $&dvdd_flip V and at which ready rises $&dvdd_ready V"

* supply current once both supplies are up, 2.6 to 2.8 ms
let span = integ(up)
let avdd_charge = integ(i(vavdd) * up)
let dvdd_charge = integ(i(vdvdd) * up)
let avdd_mean = -avdd_charge[last] / span[last]
let dvdd_mean = -dvdd_charge[last] / span[last]
echo "avdd $&avdd_mean A, dvdd $&dvdd_mean A"

let electrode_current = abs(i(vsense))
let electrode_peak = vecmax(electrode_current)
let electrode_time = vecmax(time * (electrode_current ge electrode_peak))
echo "electrode current peak $&electrode_peak A at $&electrode_time s"
let electrode_peak_ua = electrode_peak * 1e6
let supply_ua = (avdd_mean + dvdd_mean) * 1e6
if wrong eq 13
  echo "electrode_peak_ua = $&electrode_peak_ua"
else
  echo "a shifter lost its wrong state before DVDD rose, so electrode_peak_ua is not printed"
end
echo "supply_ua = $&supply_ua"
.endc
.end
