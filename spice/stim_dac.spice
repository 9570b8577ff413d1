* stim_dac: multi-bias active-cascode sink core

.subckt stim_dac avdd avss iref enable_hv code0_hv code1_hv code2_hv code3_hv code4_hv code5_hv
+ code6_hv code7_hv code8_hv out

* bias generator
xgen avdd avss enable_hv iref vref vb1 vb2 vb3 vb4 bias0 drain1 drain2 drain3 drain4 stim_bias_generator

* gate switches, units and active cascode
xcore avdd avss enable_hv code0_hv code1_hv code2_hv code3_hv code4_hv code5_hv code6_hv
+ code7_hv code8_hv vb1 vb2 vb3 vb4 drain1 drain2 drain3 drain4 vref bias0 out stim_core

.ends stim_dac
