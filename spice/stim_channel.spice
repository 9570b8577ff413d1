* stim_channel: one channel of the sink on a shared bias generator

.subckt stim_channel avdd dvdd avss enable_hv chan_enable anodic cathodic code0 code1 code2 code3
+ code4 code5 code6 code7 code8 vb1 vb2 vb3 vb4 pre1 pre2 pre3 pre4 drain1 drain2 drain3 drain4 vref bias0
+ ela elb

* input level shifters
xshift_chan_enable dvdd avdd avss chan_enable chan_enable_shifted chan_enable_shifted_b stim_level_shifter
xshift_anodic dvdd avdd avss anodic anodic_hv anodic_hv_b stim_level_shifter
xshift_cathodic dvdd avdd avss cathodic cathodic_hv cathodic_hv_b stim_level_shifter
xshift_code0 dvdd avdd avss code0 code0_hv code0_hv_b stim_level_shifter
xshift_code1 dvdd avdd avss code1 code1_hv code1_hv_b stim_level_shifter
xshift_code2 dvdd avdd avss code2 code2_hv code2_hv_b stim_level_shifter
xshift_code3 dvdd avdd avss code3 code3_hv code3_hv_b stim_level_shifter
xshift_code4 dvdd avdd avss code4 code4_hv code4_hv_b stim_level_shifter
xshift_code5 dvdd avdd avss code5 code5_hv code5_hv_b stim_level_shifter
xshift_code6 dvdd avdd avss code6 code6_hv code6_hv_b stim_level_shifter
xshift_code7 dvdd avdd avss code7 code7_hv code7_hv_b stim_level_shifter
xshift_code8 dvdd avdd avss code8 code8_hv code8_hv_b stim_level_shifter

* awake only while the bias generator is
xand avdd avss enable_hv chan_enable_shifted chan_enable_hv stim_and

* gate switches, units and active cascode
xcore avdd avss enable_core code0_core code1_core code2_core code3_core code4_core code5_core code6_core
+ code7_core code8_core level1 level2 level3 level4 drain1 drain2 drain3 drain4 vref bias0 out stim_core

* electrode bridge
xbridge avdd avss chan_enable_hv anodic_hv cathodic_hv ela elb out stim_bridge

* level nodes on the precharge lines while gates move, code and enable to the core delayed until they are
xselect avdd avss chan_enable_hv code0_hv code1_hv code2_hv code3_hv code4_hv code5_hv code6_hv code7_hv
+ code8_hv code0_hv_b code1_hv_b code2_hv_b code3_hv_b code4_hv_b code5_hv_b code6_hv_b code7_hv_b code8_hv_b
+ vb1 vb2 vb3 vb4 pre1 pre2 pre3 pre4 enable_core code0_core code1_core code2_core code3_core code4_core
+ code5_core code6_core code7_core code8_core level1 level2 level3 level4 stim_line_select

.ends stim_channel
