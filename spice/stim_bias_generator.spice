* stim_bias_generator: reference, four replica loops and amplifier bias, shared by the channels

.subckt stim_bias_generator avdd avss enable_hv iref vref vb1 vb2 vb3 vb4 bias0 drain1 drain2 drain3 drain4

* reference, replica currents, line buffers and amplifier bias
xbias avdd avss enable_hv iref vref drain1 drain2 drain3 drain4 amp1 amp2 amp3 amp4
+ vb1 vb2 vb3 vb4 bias0 bias1 bias2 bias3 bias4 stim_bias

* replica amplifiers, each closing its loop through a replica of the channel's array (drainK)
xab1 avdd avss enable_hv bias1 drain1 vref amp1 stim_ota
xab2 avdd avss enable_hv bias2 drain2 vref amp2 stim_ota
xab3 avdd avss enable_hv bias3 drain3 vref amp3 stim_ota
xab4 avdd avss enable_hv bias4 drain4 vref amp4 stim_ota

.ends stim_bias_generator
