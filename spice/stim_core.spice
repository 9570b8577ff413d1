* stim_core: gate switches, unit array and active cascode of one channel

.subckt stim_core avdd avss enable_hv code0_hv code1_hv code2_hv code3_hv code4_hv code5_hv code6_hv
+ code7_hv code8_hv vb1 vb2 vb3 vb4 drain1 drain2 drain3 drain4 vref bias0 out

* gate switches
xswitches avdd avss enable_hv code0_hv code1_hv code2_hv code3_hv code4_hv code5_hv code6_hv
+ code7_hv code8_hv vb1 vb2 vb3 vb4 gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate_low stim_switches

* weighted units, compensation unit and replicas
xarray vx gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate_low vb1 vb2 vb3 vb4
+ drain1 drain2 drain3 drain4 avss stim_array

* active cascode
xa1 avdd avss enable_hv bias0 vref vx gate_ma stim_ota
xoutput avdd avss enable_hv gate_ma out vx stim_output

.ends stim_core
