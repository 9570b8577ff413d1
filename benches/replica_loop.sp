stim replica_loop: loop gain of each replica loop, no unit gate and 128 unit gates on its line

* one replica system rebuilt from the leaves, the input of each replica amplifier
* brought out so that the bench can open the loop there
.subckt replica_system avdd avss enable_hv vx gates inp1 inp2 inp3 inp4 drain1 drain2 drain3 drain4
+ vb1 vb2 vb3 vb4
iref avss iref 2u
rref iref avss 1g
cref iref avss 1p
xbias avdd avss enable_hv iref vref drain1 drain2 drain3 drain4 amp1 amp2 amp3 amp4 vb1 vb2 vb3 vb4
+ avdd bias1 bias2 bias3 bias4 stim_bias
xab1 avdd avss enable_hv bias1 inp1 vref amp1 stim_ota
xab2 avdd avss enable_hv bias2 inp2 vref amp2 stim_ota
xab3 avdd avss enable_hv bias3 inp3 vref amp3 stim_ota
xab4 avdd avss enable_hv bias4 inp4 vref amp4 stim_ota
xarray vx gates gates gates gates gates gates gates gates vb1 vb2 vb3 vb4 drain1 drain2 drain3 drain4 avss
+ stim_array
.ends

vdd avdd 0 {vdd}
ven enable_hv 0 {vdd}
vvx vx 0 0.3

* system a: every unit gate on avss
xa avdd 0 enable_hv vx 0 inp_a1 inp_a2 inp_a3 inp_a4 drain_a1 drain_a2 drain_a3 drain_a4
+ vb_a1 vb_a2 vb_a3 vb_a4 replica_system

* system b: all 128 unit gates on the line of the loop under test
xb avdd 0 enable_hv vx gates_b inp_b1 inp_b2 inp_b3 inp_b4 drain_b1 drain_b2 drain_b3 drain_b4
+ vb_b1 vb_b2 vb_b3 vb_b4 replica_system
rsel1 gates_b vb_b1 1e12
rsel2 gates_b vb_b2 1e12
rsel3 gates_b vb_b3 1e12
rsel4 gates_b vb_b4 1e12

* probes at the amplifier inputs, voltage and current injection
vinj_a1 inp_a1 drain_a1 dc 0 ac 0
iinj_a1 0 drain_a1 dc 0 ac 0
vinj_a2 inp_a2 drain_a2 dc 0 ac 0
iinj_a2 0 drain_a2 dc 0 ac 0
vinj_a3 inp_a3 drain_a3 dc 0 ac 0
iinj_a3 0 drain_a3 dc 0 ac 0
vinj_a4 inp_a4 drain_a4 dc 0 ac 0
iinj_a4 0 drain_a4 dc 0 ac 0
vinj_b1 inp_b1 drain_b1 dc 0 ac 0
iinj_b1 0 drain_b1 dc 0 ac 0
vinj_b2 inp_b2 drain_b2 dc 0 ac 0
iinj_b2 0 drain_b2 dc 0 ac 0
vinj_b3 inp_b3 drain_b3 dc 0 ac 0
iinj_b3 0 drain_b3 dc 0 ac 0
vinj_b4 inp_b4 drain_b4 dc 0 ac 0
iinj_b4 0 drain_b4 dc 0 ac 0

.control
set num_threads=1
save v(inp_a1) v(inp_a2) v(inp_a3) v(inp_a4) v(drain_a1) v(drain_a2) v(drain_a3) v(drain_a4)
+ v(inp_b1) v(inp_b2) v(inp_b3) v(inp_b4) v(drain_b1) v(drain_b2) v(drain_b3) v(drain_b4)
+ i(vinj_a1) i(vinj_a2) i(vinj_a3) i(vinj_a4) i(vinj_b1) i(vinj_b2) i(vinj_b3) i(vinj_b4)

foreach k 1 2 3 4
  alter rsel$k = 1e-3

  alter vinj_a$k acmag=1
  alter vinj_b$k acmag=1
  ac dec 20 1k 1g
  set voltage_run = $curplot
  alter vinj_a$k acmag=0
  alter vinj_b$k acmag=0

  alter iinj_a$k acmag=1
  alter iinj_b$k acmag=1
  ac dec 20 1k 1g
  set current_run = $curplot
  alter iinj_a$k acmag=0
  alter iinj_b$k acmag=0

  foreach gates 0 128
    if $gates = 0
      set side = a
    else
      set side = b
    end
    let tv = -{$voltage_run}.v(drain_{$side}$k) / {$voltage_run}.v(inp_{$side}$k)
    let ti = (1 + i(vinj_{$side}$k)) / i(vinj_{$side}$k)
    let tl = (tv * ti - 1) / (tv + ti + 2)
    let tmag = mag(tl)
    let tph = 180 / pi * cph(tl)

    * worst margin over every 0 dB crossing, since a peaking line can cross more than once
    let pm = 1e9
    let ugf = 0
    let npoints = length(tmag)
    let j = 1
    while j lt npoints
      if (tmag[j - 1] ge 1) and (tmag[j] lt 1)
        let fraction = (db(tmag[j - 1])) / (db(tmag[j - 1]) - db(tmag[j]))
        let margin = 180 + tph[j - 1] + fraction * (tph[j] - tph[j - 1])
        if margin lt pm
          let pm = margin
          let ugf = frequency[j]
        end
      end
      let j = j + 1
    end
    * gain margin at the first -180 degree crossing
    let gain_margin = 1e9
    let j = 1
    while j lt npoints
      if (tph[j - 1] gt -180) and (tph[j] le -180) and (gain_margin gt 1e8)
        let gain_margin = -db(tmag[j])
      end
      let j = j + 1
    end

    echo "loop $k, $gates unit gates on vb$k"
    if pm lt 1e8
      echo "pm_deg = $&pm"
      echo "ugf_hz = $&ugf"
      if gain_margin lt 1e8
        echo "gain_margin_db = $&gain_margin"
      end
    else
      * no crossing means a broken loop or probe, so the case prints a margin that fails
      echo "loop $k with $gates gates never crosses 0 dB between 1 kHz and 1 GHz"
      echo "pm_deg = 0"
    end
  end

  alter rsel$k = 1e12
  destroy $voltage_run
end
.endc
.end
