stim power_sequence: avdd up with dvdd absent and every shifter started wrong, then a slow dvdd ramp
.param code = 0 rload = 3k
.param enable_on = 1 anodic_on = 1 anodic_off = 2 cathodic_on = 1 cathodic_off = 2
.param dvdd_start = 0 dvdd_on = 20u dvdd_rise = 200u
.include $ROOT/benches/sink_harness.inc
.options reltol=1e-4

* every shifter latched with its output high, the state that drives the electrode
.ic v(xdut.xshift_enable.set) = {vdd} v(xdut.xshift_enable.set_b) = 0
.ic v(xdut.xshift_anodic.set) = {vdd} v(xdut.xshift_anodic.set_b) = 0
.ic v(xdut.xshift_cathodic.set) = {vdd} v(xdut.xshift_cathodic.set_b) = 0
.ic v(xdut.xshift_code0.set) = {vdd} v(xdut.xshift_code0.set_b) = 0
.ic v(xdut.xshift_code1.set) = {vdd} v(xdut.xshift_code1.set_b) = 0
.ic v(xdut.xshift_code2.set) = {vdd} v(xdut.xshift_code2.set_b) = 0
.ic v(xdut.xshift_code3.set) = {vdd} v(xdut.xshift_code3.set_b) = 0
.ic v(xdut.xshift_code4.set) = {vdd} v(xdut.xshift_code4.set_b) = 0
.ic v(xdut.xshift_code5.set) = {vdd} v(xdut.xshift_code5.set_b) = 0
.ic v(xdut.xshift_code6.set) = {vdd} v(xdut.xshift_code6.set_b) = 0
.ic v(xdut.xshift_code7.set) = {vdd} v(xdut.xshift_code7.set_b) = 0
.ic v(xdut.xshift_code8.set) = {vdd} v(xdut.xshift_code8.set_b) = 0

.control
set num_threads=1
save i(vsense) i(vavdd) i(vdvdd) v(xdut.enable_hv) v(xdut.anodic_hv) v(xdut.enable_shifted)
tran 20n 280u

echo "at start: enable_shifted $&v(xdut.enable_shifted)[0] V, anodic_hv $&v(xdut.anodic_hv)[0] V"
meas tran enable_peak max v(xdut.enable_hv)
let electrode_current = abs(i(vsense))
meas tran electrode_peak max electrode_current
meas tran avdd_mean avg i(vavdd) from = 240u to = 280u
meas tran dvdd_mean avg i(vdvdd) from = 240u to = 280u
let electrode = electrode_peak * 1e6
let supply = (-avdd_mean - dvdd_mean) * 1e6
echo "enable_hv peak $&enable_peak V"
echo "electrode_peak_ua = $&electrode"
echo "supply_ua = $&supply"
.endc
.end
