stim8 kick: a victim at code 127 in a phase while an aggressor on the same lines changes code and enable
.param rload = 3k
.options reltol=1e-4

.include $ROOT/spice/stim_bias_generator.spice
.include $ROOT/spice/stim_core.spice
.include $ROOT/spice/stim_channel.spice

* the aggressor goes from code 63 to 64 at 20 us, is disabled at 45 us and enabled again at 70 us
.param edge = 5n code_change = 20u disable = 45u reenable = 70u stop = 95u
.csparam code_change = 20u disable = 45u reenable = 70u stop = 95u

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vlogic}
vavss avss 0 0

* reference current; the buffers' bias and the aggressor's a1 bias come from the eight-channel generator,
* which this bench replaces by current sinks of the same values
iref 0 iref 2u
riref iref 0 1g
ciref iref 0 1p
ibias_a1 aggressor_bias0 0 8u
rbias_a1 aggressor_bias0 0 1g
ibias_pre1 ibias_pre1 0 10u
ibias_pre2 ibias_pre2 0 10u
ibias_pre3 ibias_pre3 0 10u
ibias_pre4 ibias_pre4 0 10u

* logic inputs from gates on DVDD, through 1 kohm
venable en 0 pwl(0 0 1u 0 {1u + edge} {vlogic})
renable en enable 1k
vchan ce 0 pwl(0 {vlogic} {disable} {vlogic} {disable + edge} 0 {reenable} 0 {reenable + edge} {vlogic})
rchan ce aggressor_chan_enable 1k
vanodic an 0 pwl(0 0 2u 0 {2u + edge} {vlogic})
ranodic_victim an victim_anodic 1k
ranodic_aggressor an aggressor_anodic 1k
vlow low 0 0
vhigh high 0 {vlogic}
vstep step 0 pwl(0 0 {code_change} 0 {code_change + edge} {vlogic})
vstep_b step_b 0 pwl(0 {vlogic} {code_change} {vlogic} {code_change + edge} 0)
rv0 high victim_code0 1k
rv1 high victim_code1 1k
rv2 high victim_code2 1k
rv3 high victim_code3 1k
rv4 high victim_code4 1k
rv5 high victim_code5 1k
rv6 high victim_code6 1k
rv7 low victim_code7 1k
rv8 low victim_code8 1k
ra0 step_b aggressor_code0 1k
ra1 step_b aggressor_code1 1k
ra2 step_b aggressor_code2 1k
ra3 step_b aggressor_code3 1k
ra4 step_b aggressor_code4 1k
ra5 step_b aggressor_code5 1k
ra6 step aggressor_code6 1k
ra7 low aggressor_code7 1k
ra8 low aggressor_code8 1k

* enable held low without DVDD, today's generator and four precharge buffers
xshift_enable dvdd avdd avss enable enable_shifted enable_shifted_b stim_level_shifter
xenable avdd avss dvdd enable_shifted enable_hv stim_enable
xgen avdd avss enable_hv iref vref vb1 vb2 vb3 vb4 bias0 drain1 drain2 drain3 drain4 stim_bias_generator
xpre1 avdd avss enable_hv ibias_pre1 vb1 pre1 stim_precharge_buffer
xpre2 avdd avss enable_hv ibias_pre2 vb2 pre2 stim_precharge_buffer
xpre3 avdd avss enable_hv ibias_pre3 vb3 pre3 stim_precharge_buffer
xpre4 avdd avss enable_hv ibias_pre4 vb4 pre4 stim_precharge_buffer

* lines along two channels of the row
cvb1 vb1 avss 0.5p
cvb2 vb2 avss 0.5p
cvb3 vb3 avss 0.5p
cvb4 vb4 avss 0.5p
cpre1 pre1 avss 0.5p
cpre2 pre2 avss 0.5p
cpre3 pre3 avss 0.5p
cpre4 pre4 avss 0.5p

* the victim's replicas close the loops, the aggressor's are dummies as in stim8
xvictim avdd dvdd avss enable_hv dvdd victim_anodic low victim_code0 victim_code1 victim_code2 victim_code3
+ victim_code4 victim_code5 victim_code6 victim_code7 victim_code8 vb1 vb2 vb3 vb4 pre1 pre2 pre3 pre4
+ drain1 drain2 drain3 drain4 vref bias0 victim_ela victim_elb stim_channel
xaggressor avdd dvdd avss enable_hv aggressor_chan_enable aggressor_anodic low aggressor_code0
+ aggressor_code1 aggressor_code2 aggressor_code3 aggressor_code4 aggressor_code5 aggressor_code6
+ aggressor_code7 aggressor_code8 vb1 vb2 vb3 vb4 pre1 pre2 pre3 pre4 avss avss avss avss vref
+ aggressor_bias0 aggressor_ela aggressor_elb stim_channel

* electrodes: access resistance and double-layer capacitance, current sensed in series
vsense_victim victim_ela victim_a 0
rload_victim victim_a victim_b {rload}
cload_victim victim_b victim_elb 1u
vsense_aggressor aggressor_ela aggressor_a 0
rload_aggressor aggressor_a aggressor_b {rload}
cload_aggressor aggressor_b aggressor_elb 1u

.control
set num_threads=1
save i(vsense_victim) i(vsense_aggressor) v(vb1) v(pre1) v(vref)
tran 10n $&stop 0 20n

* each event against the 4 us before it: the dip area on VB1 and the victim's charge error over the 2 us
* after it (an event in the last 2 us of a phase) and over 10 us (mid-phase), and the victim's largest
* excursion
compose event_time values $&code_change $&disable $&reenable
let last = length(time) - 1
let event_index = 0
while event_index lt 3
  let start = event_time[event_index]
  let before = (time ge start - 4u) * (time lt start - 0.1u)
  let span_before = integ(before)
  let vb1_charge = integ(v(vb1) * before)
  let current_charge = integ(i(vsense_victim) * before)
  let vb1_before = vb1_charge[last] / span_before[last]
  let current_before = current_charge[last] / span_before[last]
  let short = (time ge start) * (time lt start + 2u)
  let long = (time ge start) * (time lt start + 10u)
  let dip_short = integ((vb1_before - v(vb1)) * short)
  let dip_long = integ((vb1_before - v(vb1)) * long)
  let error_short = integ((i(vsense_victim) - current_before) * short)
  let error_long = integ((i(vsense_victim) - current_before) * long)
  let dip_short_mvus = dip_short[last] * 1e9
  let dip_long_mvus = dip_long[last] * 1e9
  let error_short_pc = error_short[last] * 1e12
  let error_long_pc = error_long[last] * 1e12
  let error_short_pct = 100 * error_short[last] / (current_before * 50u)
  let error_long_pct = 100 * error_long[last] / (current_before * 50u)
  let peak_ua = 1e6 * vecmax(abs(i(vsense_victim) - current_before) * long)
  let pre1_error_mv = 1e3 * vecmax(abs(v(pre1) - vb1_before) * before)
  if event_index eq 0
    echo "aggressor code 63 to 64: victim current $&current_before A, VB1 $&vb1_before V"
    echo "code_dip_2us_mvus = $&dip_short_mvus"
    echo "code_dip_10us_mvus = $&dip_long_mvus"
    echo "code_error_2us_pc = $&error_short_pc"
    echo "code_error_10us_pc = $&error_long_pc"
    echo "code_error_2us_pct = $&error_short_pct"
    echo "code_error_10us_pct = $&error_long_pct"
    echo "code_peak_ua = $&peak_ua"
    echo "pre1_error_mv = $&pre1_error_mv"
  end
  if event_index eq 1
    echo "aggressor disabled: victim current $&current_before A, VB1 $&vb1_before V"
    echo "disable_dip_2us_mvus = $&dip_short_mvus"
    echo "disable_dip_10us_mvus = $&dip_long_mvus"
    echo "disable_error_2us_pc = $&error_short_pc"
    echo "disable_error_10us_pc = $&error_long_pc"
    echo "disable_error_2us_pct = $&error_short_pct"
    echo "disable_error_10us_pct = $&error_long_pct"
    echo "disable_peak_ua = $&peak_ua"
  end
  if event_index eq 2
    echo "aggressor enabled: victim current $&current_before A, VB1 $&vb1_before V"
    echo "enable_dip_2us_mvus = $&dip_short_mvus"
    echo "enable_dip_10us_mvus = $&dip_long_mvus"
    echo "enable_error_2us_pc = $&error_short_pc"
    echo "enable_error_10us_pc = $&error_long_pc"
    echo "enable_error_2us_pct = $&error_short_pct"
    echo "enable_error_10us_pct = $&error_long_pct"
    echo "enable_peak_ua = $&peak_ua"
  end
  let event_index = event_index + 1
end

* the aggressor enabled again at code 64: last time its current is more than 1 LSB from the mean of its
* final 3 us
let final_window = time ge $&stop - 3u
let final_span = integ(final_window)
let final_charge = integ(i(vsense_aggressor) * final_window)
let aggressor_final = final_charge[last] / final_span[last]
let outside = (time gt $&reenable) * (abs(i(vsense_aggressor) - aggressor_final) gt 2u)
let aggressor_settle_us = (vecmax(outside * time) - $&reenable) * 1e6
echo "aggressor final current $&aggressor_final A"
echo "aggressor_settle_us = $&aggressor_settle_us"

set wr_singlescale
set wr_vecnames
wrdata kick_wave.txt i(vsense_victim) i(vsense_aggressor) v(vb1) v(pre1) v(vref)
.endc
.end
