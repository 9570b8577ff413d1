* a1 cascode loop phase margin, codes 1 and 511, out at 0.6 v and at the supply
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/stim_ota.spice
.include ../build/stim_output.spice
.include ../build/stim_array.spice

vdd avdd 0 {vdd}
ven enable 0 {vdd}
vref vref 0 0.3

* case c1lo
vout_c1lo out_c1lo 0 0.6
iib_c1lo ib_c1lo 0 8u
xa1_c1lo avdd 0 enable ib_c1lo vref inn_c1lo gate_c1lo stim_ota
xout_c1lo avdd 0 enable gate_c1lo out_c1lo vx_c1lo stim_output
vinj_c1lo inn_c1lo vx_c1lo dc 0 ac 1
iinj_c1lo 0 vx_c1lo dc 0 ac 0
ivb1_c1lo avdd vb1_c1lo 2u
xvb1_c1lo vb1_c1lo vb1_c1lo 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xarr_c1lo vx_c1lo vb1_c1lo 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 stim_array

* case c1hi
vout_c1hi out_c1hi 0 {vdd}
iib_c1hi ib_c1hi 0 8u
xa1_c1hi avdd 0 enable ib_c1hi vref inn_c1hi gate_c1hi stim_ota
xout_c1hi avdd 0 enable gate_c1hi out_c1hi vx_c1hi stim_output
vinj_c1hi inn_c1hi vx_c1hi dc 0 ac 1
iinj_c1hi 0 vx_c1hi dc 0 ac 0
ivb1_c1hi avdd vb1_c1hi 2u
xvb1_c1hi vb1_c1hi vb1_c1hi 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xarr_c1hi vx_c1hi vb1_c1hi 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 stim_array

* case c511lo
vout_c511lo out_c511lo 0 0.6
iib_c511lo ib_c511lo 0 8u
xa1_c511lo avdd 0 enable ib_c511lo vref inn_c511lo gate_c511lo stim_ota
xout_c511lo avdd 0 enable gate_c511lo out_c511lo vx_c511lo stim_output
vinj_c511lo inn_c511lo vx_c511lo dc 0 ac 1
iinj_c511lo 0 vx_c511lo dc 0 ac 0
ivb3_c511lo avdd vb3_c511lo 6u
xvb3_c511lo vb3_c511lo vb3_c511lo 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
ivb4_c511lo avdd vb4_c511lo 8u
xvb4_c511lo vb4_c511lo vb4_c511lo 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xarr_c511lo vx_c511lo vb4_c511lo vb4_c511lo vb4_c511lo vb4_c511lo vb4_c511lo vb4_c511lo vb4_c511lo vb3_c511lo 0 0 0 0 0 0 0 0 0 stim_array

* case c511hi
vout_c511hi out_c511hi 0 {vdd}
iib_c511hi ib_c511hi 0 8u
xa1_c511hi avdd 0 enable ib_c511hi vref inn_c511hi gate_c511hi stim_ota
xout_c511hi avdd 0 enable gate_c511hi out_c511hi vx_c511hi stim_output
vinj_c511hi inn_c511hi vx_c511hi dc 0 ac 1
iinj_c511hi 0 vx_c511hi dc 0 ac 0
ivb3_c511hi avdd vb3_c511hi 6u
xvb3_c511hi vb3_c511hi vb3_c511hi 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
ivb4_c511hi avdd vb4_c511hi 8u
xvb4_c511hi vb4_c511hi vb4_c511hi 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145
xarr_c511hi vx_c511hi vb4_c511hi vb4_c511hi vb4_c511hi vb4_c511hi vb4_c511hi vb4_c511hi vb4_c511hi vb3_c511hi 0 0 0 0 0 0 0 0 0 stim_array

.control
set num_threads=1
save v(vx_c1lo) v(inn_c1lo) i(vinj_c1lo) v(vx_c1hi) v(inn_c1hi) i(vinj_c1hi) v(vx_c511lo) v(inn_c511lo) i(vinj_c511lo) v(vx_c511hi) v(inn_c511hi) i(vinj_c511hi)
ac dec 20 1 1g
set voltage_run = $curplot
let tv_c1lo = -v(vx_c1lo) / v(inn_c1lo)
let tv_c1hi = -v(vx_c1hi) / v(inn_c1hi)
let tv_c511lo = -v(vx_c511lo) / v(inn_c511lo)
let tv_c511hi = -v(vx_c511hi) / v(inn_c511hi)
alter vinj_c1lo acmag=0
alter iinj_c1lo acmag=1
alter vinj_c1hi acmag=0
alter iinj_c1hi acmag=1
alter vinj_c511lo acmag=0
alter iinj_c511lo acmag=1
alter vinj_c511hi acmag=0
alter iinj_c511hi acmag=1
ac dec 20 1 1g

* each case prints a margin, 0 where no crossing or phase was found, which fails the row

* c1lo
let ti = (1 + i(vinj_c1lo)) / i(vinj_c1lo)
let tv = {$voltage_run}.tv_c1lo
let tl = (tv * ti - 1) / (tv + ti + 2)
let tmag = mag(tl)
let tph = 180 / pi * cph(tl)
let ugf_c1lo = -1
let pm_c1lo = 0
meas ac ugf_c1lo when tmag=1 fall=1
if ugf_c1lo > 0
  let ph_c1lo = 1e9
  meas ac ph_c1lo find tph at=ugf_c1lo
  if ph_c1lo < 1e8
    let pm_c1lo = 180 + ph_c1lo
    echo "ugf_hz = $&ugf_c1lo"
  end
end
echo "pm_deg = $&pm_c1lo"

* c1hi
let ti = (1 + i(vinj_c1hi)) / i(vinj_c1hi)
let tv = {$voltage_run}.tv_c1hi
let tl = (tv * ti - 1) / (tv + ti + 2)
let tmag = mag(tl)
let tph = 180 / pi * cph(tl)
let ugf_c1hi = -1
let pm_c1hi = 0
meas ac ugf_c1hi when tmag=1 fall=1
if ugf_c1hi > 0
  let ph_c1hi = 1e9
  meas ac ph_c1hi find tph at=ugf_c1hi
  if ph_c1hi < 1e8
    let pm_c1hi = 180 + ph_c1hi
    echo "ugf_hz = $&ugf_c1hi"
  end
end
echo "pm_deg = $&pm_c1hi"

* c511lo
let ti = (1 + i(vinj_c511lo)) / i(vinj_c511lo)
let tv = {$voltage_run}.tv_c511lo
let tl = (tv * ti - 1) / (tv + ti + 2)
let tmag = mag(tl)
let tph = 180 / pi * cph(tl)
let ugf_c511lo = -1
let pm_c511lo = 0
meas ac ugf_c511lo when tmag=1 fall=1
if ugf_c511lo > 0
  let ph_c511lo = 1e9
  meas ac ph_c511lo find tph at=ugf_c511lo
  if ph_c511lo < 1e8
    let pm_c511lo = 180 + ph_c511lo
    echo "ugf_hz = $&ugf_c511lo"
  end
end
echo "pm_deg = $&pm_c511lo"

* c511hi
let ti = (1 + i(vinj_c511hi)) / i(vinj_c511hi)
let tv = {$voltage_run}.tv_c511hi
let tl = (tv * ti - 1) / (tv + ti + 2)
let tmag = mag(tl)
let tph = 180 / pi * cph(tl)
let ugf_c511hi = -1
let pm_c511hi = 0
meas ac ugf_c511hi when tmag=1 fall=1
if ugf_c511hi > 0
  let ph_c511hi = 1e9
  meas ac ph_c511hi find tph at=ugf_c511hi
  if ph_c511hi < 1e8
    let pm_c511hi = 180 + ph_c511hi
    echo "ugf_hz = $&ugf_c511hi"
  end
end
echo "pm_deg = $&pm_c511hi"

.endc
.end
