* stim_sink: the stimulator macro

.subckt stim_sink avdd dvdd avss iref enable anodic cathodic code0 code1 code2 code3 code4
+ code5 code6 code7 code8 ela elb

* enable held low without DVDD
xshift_enable dvdd avdd avss enable enable_shifted enable_shifted_b stim_level_shifter
xenable avdd avss dvdd enable_shifted enable_hv stim_enable

* reference, replica currents, line buffers and amplifier bias
xbias avdd avss enable_hv iref vref drain1 drain2 drain3 drain4 amp1 amp2 amp3 amp4
+ vb1 vb2 vb3 vb4 bias0 bias1 bias2 bias3 bias4 stim_bias

* replica amplifiers
xab1 avdd avss enable_hv bias1 drain1 vref amp1 stim_ota
xab2 avdd avss enable_hv bias2 drain2 vref amp2 stim_ota
xab3 avdd avss enable_hv bias3 drain3 vref amp3 stim_ota
xab4 avdd avss enable_hv bias4 drain4 vref amp4 stim_ota

* the one channel, always enabled
xchannel avdd dvdd avss enable_hv dvdd anodic cathodic code0 code1 code2 code3 code4 code5 code6 code7
+ code8 vb1 vb2 vb3 vb4 drain1 drain2 drain3 drain4 vref bias0 ela elb stim_channel

.ends stim_sink
