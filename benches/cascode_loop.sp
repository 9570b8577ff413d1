* a1 cascode loop phase margin, codes 1, 64 and 511, out at 0.6 v and at the supply, held or through the electrode
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/stim_ota.spice
.include ../build/stim_output.spice
.include ../build/stim_array.spice
.include ../build/stim_switches.spice
.include ../build/stim_bias.spice
.include $ROOT/spice/stim_bias_generator.spice

* stim_dac rebuilt from the leaves with a1's input brought out, so that the bench can open the loop at vx;
* the bias generator drives the level lines, whose impedance at the loop's crossover sets part of its phase
.subckt cascode_loop avdd avss enable_hv code0_hv code1_hv code2_hv code3_hv code4_hv code5_hv code6_hv
+ code7_hv code8_hv out inn vx
iref avss iref 2u
riref iref avss 1g
ciref iref avss 1p
xgen avdd avss enable_hv iref vref vb1 vb2 vb3 vb4 bias0 drain1 drain2 drain3 drain4 stim_bias_generator
xswitches avdd avss enable_hv code0_hv code1_hv code2_hv code3_hv code4_hv code5_hv code6_hv
+ code7_hv code8_hv vb1 vb2 vb3 vb4 gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate_low stim_switches
xarray vx gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate_low vb1 vb2 vb3 vb4
+ drain1 drain2 drain3 drain4 avss stim_array
xa1 avdd avss enable_hv bias0 vref inn gate_ma stim_ota
xoutput avdd avss enable_hv gate_ma out vx stim_output
.ends

vdd avdd 0 {vdd}
ven enable_hv 0 {vdd}

* codes 1, 64 and 511
xc1 avdd 0 enable_hv avdd 0 0 0 0 0 0 0 0 out_c1 inn_c1 vx_c1 cascode_loop
xc64 avdd 0 enable_hv 0 0 0 0 0 0 avdd 0 0 out_c64 inn_c64 vx_c64 cascode_loop
xc511 avdd 0 enable_hv avdd avdd avdd avdd avdd avdd avdd avdd avdd out_c511 inn_c511 vx_c511 cascode_loop

* out reaches its level through the electrode's resistance rel, and lel holds out's dc level whatever
* rel is; above 10 khz lel is at least 60 kohm, and at the loop's crossover (1 to 25 mhz) above 6 mohm,
* so only rel is seen there
vel_c1 el_c1 0 0.6
rel_c1 out_c1 el_c1 1e-3
lel_c1 out_c1 el_c1 1
vel_c64 el_c64 0 0.6
rel_c64 out_c64 el_c64 1e-3
lel_c64 out_c64 el_c64 1
vel_c511 el_c511 0 0.6
rel_c511 out_c511 el_c511 1e-3
lel_c511 out_c511 el_c511 1

* probes at vx, voltage and current injection
vinj_c1 inn_c1 vx_c1 dc 0 ac 1
iinj_c1 0 vx_c1 dc 0 ac 0
vinj_c64 inn_c64 vx_c64 dc 0 ac 1
iinj_c64 0 vx_c64 dc 0 ac 0
vinj_c511 inn_c511 vx_c511 dc 0 ac 1
iinj_c511 0 vx_c511 dc 0 ac 0

.options klu

.control
set num_threads=1
set cases = ( c1 c64 c511 )
save v(vx_c1) v(inn_c1) i(vinj_c1) v(vx_c64) v(inn_c64) i(vinj_c64) v(vx_c511) v(inn_c511) i(vinj_c511)
let avdd_dc = @vdd[dc]
set avdd_level = "$&avdd_dc"

* out at 0.6 v and at avdd, held by its source, then through the electrode's 1 and 3 kohm
foreach level 0.6 $avdd_level
  foreach electrode 1e-3 1e3 3e3
    foreach case $cases
      alter vel_{$case} dc = $level
      alter rel_{$case} = $electrode
      alter vinj_{$case} acmag=1
      alter iinj_{$case} acmag=0
    end
    ac dec 20 10k 1g
    set voltage_run = $curplot
    foreach case $cases
      alter vinj_{$case} acmag=0
      alter iinj_{$case} acmag=1
    end
    ac dec 20 10k 1g
    set current_run = $curplot

    * worst margin over every 0 db crossing, since the level lines can make the gain peak; each
    * crossing is interpolated between the points on either side of it
    foreach case $cases
      setplot $voltage_run
      let tv = -v(vx_{$case}) / v(inn_{$case})
      setplot $current_run
      let ti = (1 + i(vinj_{$case})) / i(vinj_{$case})
      let tl = ({$voltage_run}.tv * ti - 1) / ({$voltage_run}.tv + ti + 2)
      let tdb = db(tl)
      let tph = 180 / pi * cph(tl)
      let before = length(tdb) - 2
      let after = length(tdb) - 1
      let db0 = tdb[0,before]
      let db1 = tdb[1,after]
      let ph0 = tph[0,before]
      let ph1 = tph[1,after]
      let f1 = real(frequency[1,after])

      let crossing = (db0 ge 0) * (db1 lt 0)
      let step = crossing * (db0 - db1) + 1 - crossing
      let margin = 180 + ph0 + db0 / step * (ph1 - ph0)
      let pm = vecmin(crossing * margin + (1 - crossing) * 1e9)
      let ugf = vecmax(crossing * (margin le pm) * f1)

      * gain margin at the first -180 degree crossing
      let turn = (ph0 gt -180) * (ph1 le -180)
      let first = vecmin(turn * f1 + (1 - turn) * 1e30)
      let gain_margin = vecmax(turn * (f1 eq first) * (-db1) + (1 - turn * (f1 eq first)) * -1e9)

      echo "case $case, out at $level V through $electrode ohm"
      if pm lt 1e8
        echo "pm_deg = $&pm"
        echo "ugf_hz = $&ugf"
        if first lt 1e29
          echo "gain_margin_db = $&gain_margin"
        end
      else
        * no crossing means a broken loop or probe, so the case prints a margin that fails
        echo "case $case never crosses 0 dB between 10 kHz and 1 GHz"
        echo "pm_deg = 0"
      end
    end
    destroy $voltage_run $current_run
  end
end

.endc
.end
