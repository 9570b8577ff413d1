* replica loop phase margin, loops 1 to 4 with no unit gate and with 128 unit gates on the line
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=5.0 vlogic=1.8
.include ../build/stim_bias.spice
.include ../build/stim_ota.spice
.include ../build/stim_array.spice

.subckt replica_system avdd avss enable_hv vx ota1 ota2 ota3 ota4 amp1 amp2 amp3 amp4 vb1 vb2 vb3 vb4 gates
iref avss iref 2u
rref iref avss 1g
cref iref avss 1p
xbias avdd avss enable_hv iref vref drain1 drain2 drain3 drain4 amp1 amp2 amp3 amp4 vb1 vb2 vb3 vb4
+ avdd bias1 bias2 bias3 bias4 stim_bias
xab1 avdd avss enable_hv bias1 drain1 vref ota1 stim_ota
xab2 avdd avss enable_hv bias2 drain2 vref ota2 stim_ota
xab3 avdd avss enable_hv bias3 drain3 vref ota3 stim_ota
xab4 avdd avss enable_hv bias4 drain4 vref ota4 stim_ota
xarray vx gates gates gates gates gates gates gates gates vb1 vb2 vb3 vb4 drain1 drain2 drain3 drain4 avss stim_array
.ends

vdd avdd 0 {vdd}
ven enable_hv 0 {vdd}
vvx vx 0 0.3

* copy a: array gates on avss
xa avdd 0 enable_hv vx ota_a1 ota_a2 ota_a3 ota_a4 amp_a1 amp_a2 amp_a3 amp_a4 vb_a1 vb_a2 vb_a3 vb_a4 0 replica_system

* copy b: array gates on the line of the loop under test, chosen by rsel
xb avdd 0 enable_hv vx ota_b1 ota_b2 ota_b3 ota_b4 amp_b1 amp_b2 amp_b3 amp_b4 vb_b1 vb_b2 vb_b3 vb_b4 gates_b replica_system
rsel1 gates_b vb_b1 1e-3
rsel2 gates_b vb_b2 1e12
rsel3 gates_b vb_b3 1e12
rsel4 gates_b vb_b4 1e12

* tian probes between each ota output and its amp pin
vprobe_a1 amp_a1 ota_a1 dc 0 ac 0
iprobe_a1 0 ota_a1 dc 0 ac 0
vprobe_a2 amp_a2 ota_a2 dc 0 ac 0
iprobe_a2 0 ota_a2 dc 0 ac 0
vprobe_a3 amp_a3 ota_a3 dc 0 ac 0
iprobe_a3 0 ota_a3 dc 0 ac 0
vprobe_a4 amp_a4 ota_a4 dc 0 ac 0
iprobe_a4 0 ota_a4 dc 0 ac 0
vprobe_b1 amp_b1 ota_b1 dc 0 ac 0
iprobe_b1 0 ota_b1 dc 0 ac 0
vprobe_b2 amp_b2 ota_b2 dc 0 ac 0
iprobe_b2 0 ota_b2 dc 0 ac 0
vprobe_b3 amp_b3 ota_b3 dc 0 ac 0
iprobe_b3 0 ota_b3 dc 0 ac 0
vprobe_b4 amp_b4 ota_b4 dc 0 ac 0
iprobe_b4 0 ota_b4 dc 0 ac 0

.option reltol=1e-6 abstol=1e-14
.control
set num_threads=1
save vprobe_a1#branch vprobe_a2#branch vprobe_a3#branch vprobe_a4#branch
+ vprobe_b1#branch vprobe_b2#branch vprobe_b3#branch vprobe_b4#branch
+ ota_a1 ota_a2 ota_a3 ota_a4 amp_a1 amp_a2 amp_a3 amp_a4
+ ota_b1 ota_b2 ota_b3 ota_b4 amp_b1 amp_b2 amp_b3 amp_b4
foreach k 1 2 3 4
  alter rsel1 = 1e12
  alter rsel2 = 1e12
  alter rsel3 = 1e12
  alter rsel4 = 1e12
  alter rsel$k = 1e-3

  * voltage injection
  alter vprobe_a$k acmag=1
  alter vprobe_b$k acmag=1
  ac dec 20 100 1g
  set vrun = $curplot
  alter vprobe_a$k acmag=0
  alter vprobe_b$k acmag=0

  * current injection
  alter iprobe_a$k acmag=1
  alter iprobe_b$k acmag=1
  ac dec 20 100 1g
  alter iprobe_a$k acmag=0
  alter iprobe_b$k acmag=0

  * gates on avss
  let tv = -{$vrun}.v(ota_a$k)/{$vrun}.v(amp_a$k)
  let ti = -(i(vprobe_a$k) + 1)/i(vprobe_a$k)
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let mag_a = db(tloop)
  let phase_a = 180*cph(tloop)/pi
  settype decibel mag_a
  let crossing_a = 1e30
  meas ac crossing_a find phase_a when mag_a=0 fall=1
  if crossing_a < 1e29
    let pm = 180 + crossing_a
    echo "pm_deg = $&pm"
  end

  * 128 gates on the line
  let tv = -{$vrun}.v(ota_b$k)/{$vrun}.v(amp_b$k)
  let ti = -(i(vprobe_b$k) + 1)/i(vprobe_b$k)
  let tloop = (tv*ti - 1)/(tv + ti + 2)
  let mag_b = db(tloop)
  let phase_b = 180*cph(tloop)/pi
  settype decibel mag_b
  let crossing_b = 1e30
  meas ac crossing_b find phase_b when mag_b=0 fall=1
  if crossing_b < 1e29
    let pm = 180 + crossing_b
    echo "pm_deg = $&pm"
  end
  destroy all
end
.endc
.end
