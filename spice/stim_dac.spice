* stim_dac: multi-bias active-cascode sink core

.subckt stim_dac avdd avss iref enable_hv code0_hv code1_hv code2_hv code3_hv code4_hv code5_hv
+ code6_hv code7_hv code8_hv out

* reference, replica currents, line buffers and amplifier bias
xbias avdd avss enable_hv iref vref drain1 drain2 drain3 drain4 amp1 amp2 amp3 amp4
+ vb1 vb2 vb3 vb4 bias0 bias1 bias2 bias3 bias4 stim_bias

* replica amplifiers
xab1 avdd avss enable_hv bias1 drain1 vref amp1 stim_ota
xab2 avdd avss enable_hv bias2 drain2 vref amp2 stim_ota
xab3 avdd avss enable_hv bias3 drain3 vref amp3 stim_ota
xab4 avdd avss enable_hv bias4 drain4 vref amp4 stim_ota

* gate switches, units and active cascode
xcore avdd avss enable_hv code0_hv code1_hv code2_hv code3_hv code4_hv code5_hv code6_hv
+ code7_hv code8_hv vb1 vb2 vb3 vb4 drain1 drain2 drain3 drain4 vref bias0 out stim_core

.ends stim_dac
