* stim_sink: the stimulator macro

.subckt stim_sink avdd dvdd avss iref enable anodic cathodic code0 code1 code2 code3 code4
+ code5 code6 code7 code8 ela elb

* enable held low without DVDD
xshift_enable dvdd avdd avss enable enable_shifted enable_shifted_b stim_level_shifter
xenable avdd avss dvdd enable_shifted enable_hv stim_enable

* bias generator
xgen avdd avss enable_hv iref vref vb1 vb2 vb3 vb4 bias0 drain1 drain2 drain3 drain4 stim_bias_generator

* the one channel, always enabled, its precharge taken from the lines themselves
xchannel avdd dvdd avss enable_hv dvdd anodic cathodic code0 code1 code2 code3 code4 code5 code6 code7
+ code8 vb1 vb2 vb3 vb4 vb1 vb2 vb3 vb4 drain1 drain2 drain3 drain4 vref bias0 ela elb stim_channel

.ends stim_sink
