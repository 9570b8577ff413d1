* stim8: eight channels on one bias generator

.subckt stim8 avdd dvdd avss iref enable chan_enable_0 anodic_0 cathodic_0 code_0_0 code_0_1 code_0_2
+ code_0_3 code_0_4 code_0_5 code_0_6 code_0_7 code_0_8 ela_0 elb_0 chan_enable_1 anodic_1 cathodic_1
+ code_1_0 code_1_1 code_1_2 code_1_3 code_1_4 code_1_5 code_1_6 code_1_7 code_1_8 ela_1 elb_1
+ chan_enable_2 anodic_2 cathodic_2 code_2_0 code_2_1 code_2_2 code_2_3 code_2_4 code_2_5 code_2_6
+ code_2_7 code_2_8 ela_2 elb_2 chan_enable_3 anodic_3 cathodic_3 code_3_0 code_3_1 code_3_2 code_3_3
+ code_3_4 code_3_5 code_3_6 code_3_7 code_3_8 ela_3 elb_3 chan_enable_4 anodic_4 cathodic_4 code_4_0
+ code_4_1 code_4_2 code_4_3 code_4_4 code_4_5 code_4_6 code_4_7 code_4_8 ela_4 elb_4 chan_enable_5
+ anodic_5 cathodic_5 code_5_0 code_5_1 code_5_2 code_5_3 code_5_4 code_5_5 code_5_6 code_5_7 code_5_8
+ ela_5 elb_5 chan_enable_6 anodic_6 cathodic_6 code_6_0 code_6_1 code_6_2 code_6_3 code_6_4 code_6_5
+ code_6_6 code_6_7 code_6_8 ela_6 elb_6 chan_enable_7 anodic_7 cathodic_7 code_7_0 code_7_1 code_7_2
+ code_7_3 code_7_4 code_7_5 code_7_6 code_7_7 code_7_8 ela_7 elb_7

* enable held low without DVDD
xshift_enable dvdd avdd avss enable enable_shifted enable_shifted_b stim_level_shifter
xenable avdd avss dvdd enable_shifted enable_hv stim_enable

* shared bias generator at the star point, the replica block beside it on a branch of its own
xgen avdd avss enable_hv iref vref vb1 vb2 vb3 vb4 pre1 pre2 pre3 pre4 drain1 drain2 drain3 drain4
+ bias0_0 bias0_1 bias0_2 bias0_3 bias0_4 bias0_5 bias0_6 bias0_7 stim_bias_generator8
xreplica vb1 vb2 vb3 vb4 drain1 drain2 drain3 drain4 avss_replica stim_replica

* channels 0 to 3 left of the centre and 4 to 7 right of it, each array's replicas tied off as dummies
xchannel0 avdd dvdd avss_0 enable_hv_0 chan_enable_0 anodic_0 cathodic_0 code_0_0 code_0_1 code_0_2
+ code_0_3 code_0_4 code_0_5 code_0_6 code_0_7 code_0_8 vb1_0 vb2_0 vb3_0 vb4_0 pre1_0 pre2_0 pre3_0
+ pre4_0 avss_0 avss_0 avss_0 avss_0 vref_0 bias0_0_a1 ela_0 elb_0 stim_channel
xchannel1 avdd dvdd avss_1 enable_hv_1 chan_enable_1 anodic_1 cathodic_1 code_1_0 code_1_1 code_1_2
+ code_1_3 code_1_4 code_1_5 code_1_6 code_1_7 code_1_8 vb1_1 vb2_1 vb3_1 vb4_1 pre1_1 pre2_1 pre3_1
+ pre4_1 avss_1 avss_1 avss_1 avss_1 vref_1 bias0_1_a1 ela_1 elb_1 stim_channel
xchannel2 avdd dvdd avss_2 enable_hv_2 chan_enable_2 anodic_2 cathodic_2 code_2_0 code_2_1 code_2_2
+ code_2_3 code_2_4 code_2_5 code_2_6 code_2_7 code_2_8 vb1_2 vb2_2 vb3_2 vb4_2 pre1_2 pre2_2 pre3_2
+ pre4_2 avss_2 avss_2 avss_2 avss_2 vref_2 bias0_2_a1 ela_2 elb_2 stim_channel
xchannel3 avdd dvdd avss_3 enable_hv_3 chan_enable_3 anodic_3 cathodic_3 code_3_0 code_3_1 code_3_2
+ code_3_3 code_3_4 code_3_5 code_3_6 code_3_7 code_3_8 vb1_3 vb2_3 vb3_3 vb4_3 pre1_3 pre2_3 pre3_3
+ pre4_3 avss_3 avss_3 avss_3 avss_3 vref_3 bias0_3_a1 ela_3 elb_3 stim_channel
xchannel4 avdd dvdd avss_4 enable_hv_4 chan_enable_4 anodic_4 cathodic_4 code_4_0 code_4_1 code_4_2
+ code_4_3 code_4_4 code_4_5 code_4_6 code_4_7 code_4_8 vb1_4 vb2_4 vb3_4 vb4_4 pre1_4 pre2_4 pre3_4
+ pre4_4 avss_4 avss_4 avss_4 avss_4 vref_4 bias0_4_a1 ela_4 elb_4 stim_channel
xchannel5 avdd dvdd avss_5 enable_hv_5 chan_enable_5 anodic_5 cathodic_5 code_5_0 code_5_1 code_5_2
+ code_5_3 code_5_4 code_5_5 code_5_6 code_5_7 code_5_8 vb1_5 vb2_5 vb3_5 vb4_5 pre1_5 pre2_5 pre3_5
+ pre4_5 avss_5 avss_5 avss_5 avss_5 vref_5 bias0_5_a1 ela_5 elb_5 stim_channel
xchannel6 avdd dvdd avss_6 enable_hv_6 chan_enable_6 anodic_6 cathodic_6 code_6_0 code_6_1 code_6_2
+ code_6_3 code_6_4 code_6_5 code_6_6 code_6_7 code_6_8 vb1_6 vb2_6 vb3_6 vb4_6 pre1_6 pre2_6 pre3_6
+ pre4_6 avss_6 avss_6 avss_6 avss_6 vref_6 bias0_6_a1 ela_6 elb_6 stim_channel
xchannel7 avdd dvdd avss_7 enable_hv_7 chan_enable_7 anodic_7 cathodic_7 code_7_0 code_7_1 code_7_2
+ code_7_3 code_7_4 code_7_5 code_7_6 code_7_7 code_7_8 vb1_7 vb2_7 vb3_7 vb4_7 pre1_7 pre2_7 pre3_7
+ pre4_7 avss_7 avss_7 avss_7 avss_7 vref_7 bias0_7_a1 ela_7 elb_7 stim_channel

* avss star from the pin along a band below the row, metal4 and metal5 strapped together. Each branch
* rises at its channel into the foot of the array. The widths equalise the resistances, and the nearest
* channels' branches run on top, so that no branch crosses another.
rstar4_0 avss avss_0 sky130_fd_pr__res_generic_m4 w=155.5 l=1274.75
rstar5_0 avss avss_0 sky130_fd_pr__res_generic_m5 w=155.5 l=1274.75
rstar4_1 avss avss_1 sky130_fd_pr__res_generic_m4 w=112.5 l=920.75
rstar5_1 avss avss_1 sky130_fd_pr__res_generic_m5 w=112.5 l=920.75
rstar4_2 avss avss_2 sky130_fd_pr__res_generic_m4 w=74 l=607.5
rstar5_2 avss avss_2 sky130_fd_pr__res_generic_m5 w=74 l=607.5
rstar4_3 avss avss_3 sky130_fd_pr__res_generic_m4 w=40.5 l=330.25
rstar5_3 avss avss_3 sky130_fd_pr__res_generic_m5 w=40.5 l=330.25
rstar4_4 avss avss_4 sky130_fd_pr__res_generic_m4 w=40.5 l=330.25
rstar5_4 avss avss_4 sky130_fd_pr__res_generic_m5 w=40.5 l=330.25
rstar4_5 avss avss_5 sky130_fd_pr__res_generic_m4 w=74 l=607.5
rstar5_5 avss avss_5 sky130_fd_pr__res_generic_m5 w=74 l=607.5
rstar4_6 avss avss_6 sky130_fd_pr__res_generic_m4 w=112.5 l=920.75
rstar5_6 avss avss_6 sky130_fd_pr__res_generic_m5 w=112.5 l=920.75
rstar4_7 avss avss_7 sky130_fd_pr__res_generic_m4 w=155.5 l=1274.75
rstar5_7 avss avss_7 sky130_fd_pr__res_generic_m5 w=155.5 l=1274.75
rstar4_replica avss avss_replica sky130_fd_pr__res_generic_m4 w=12.2 l=100
rstar5_replica avss avss_replica sky130_fd_pr__res_generic_m5 w=12.2 l=100

* lines along the row, 310 um from the centre to the nearest channels and one 220 um section a pitch
* beyond
xline_vb1 vb1 vb1_0 vb1_1 vb1_2 vb1_3 vb1_4 vb1_5 vb1_6 vb1_7 avss stim8_line_m4
xline_vb2 vb2 vb2_0 vb2_1 vb2_2 vb2_3 vb2_4 vb2_5 vb2_6 vb2_7 avss stim8_line_m4
xline_vb3 vb3 vb3_0 vb3_1 vb3_2 vb3_3 vb3_4 vb3_5 vb3_6 vb3_7 avss stim8_line_m4
xline_vb4 vb4 vb4_0 vb4_1 vb4_2 vb4_3 vb4_4 vb4_5 vb4_6 vb4_7 avss stim8_line_m4
xline_pre1 pre1 pre1_0 pre1_1 pre1_2 pre1_3 pre1_4 pre1_5 pre1_6 pre1_7 avss stim8_line_m3
xline_pre2 pre2 pre2_0 pre2_1 pre2_2 pre2_3 pre2_4 pre2_5 pre2_6 pre2_7 avss stim8_line_m3
xline_pre3 pre3 pre3_0 pre3_1 pre3_2 pre3_3 pre3_4 pre3_5 pre3_6 pre3_7 avss stim8_line_m3
xline_pre4 pre4 pre4_0 pre4_1 pre4_2 pre4_3 pre4_4 pre4_5 pre4_6 pre4_7 avss stim8_line_m3
xline_vref vref vref_0 vref_1 vref_2 vref_3 vref_4 vref_5 vref_6 vref_7 avss stim8_line_m3
xline_enable_hv enable_hv enable_hv_0 enable_hv_1 enable_hv_2 enable_hv_3 enable_hv_4 enable_hv_5
+ enable_hv_6 enable_hv_7 avss stim8_line_m3

* each channel's A1 bias on a wire of its own
xbias0_0 bias0_0 bias0_0_a1 avss stim8_wire_m3 length=970
xbias0_1 bias0_1 bias0_1_a1 avss stim8_wire_m3 length=750
xbias0_2 bias0_2 bias0_2_a1 avss stim8_wire_m3 length=530
xbias0_3 bias0_3 bias0_3_a1 avss stim8_wire_m3 length=310
xbias0_4 bias0_4 bias0_4_a1 avss stim8_wire_m3 length=310
xbias0_5 bias0_5 bias0_5_a1 avss stim8_wire_m3 length=530
xbias0_6 bias0_6 bias0_6_a1 avss stim8_wire_m3 length=750
xbias0_7 bias0_7 bias0_7_a1 avss stim8_wire_m3 length=970

.ends stim8

* metal3 along the row in pi sections, its capacitance to the substrate from the area and
* fringe figures of the kit's Magic extraction rules, in aF/um2 and aF/um
.subckt stim8_line_m3 centre tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 ground width=2 first=310 pitch=220
.param per_um = {(12.37 * width + 2 * 40.99) * 1e-18}
r3 centre tap3 sky130_fd_pr__res_generic_m3 w={width} l={first}
r2 tap3 tap2 sky130_fd_pr__res_generic_m3 w={width} l={pitch}
r1 tap2 tap1 sky130_fd_pr__res_generic_m3 w={width} l={pitch}
r0 tap1 tap0 sky130_fd_pr__res_generic_m3 w={width} l={pitch}
r4 centre tap4 sky130_fd_pr__res_generic_m3 w={width} l={first}
r5 tap4 tap5 sky130_fd_pr__res_generic_m3 w={width} l={pitch}
r6 tap5 tap6 sky130_fd_pr__res_generic_m3 w={width} l={pitch}
r7 tap6 tap7 sky130_fd_pr__res_generic_m3 w={width} l={pitch}
ccentre centre ground {per_um * first}
c3 tap3 ground {per_um * (first + pitch) / 2}
c2 tap2 ground {per_um * pitch}
c1 tap1 ground {per_um * pitch}
c0 tap0 ground {per_um * pitch / 2}
c4 tap4 ground {per_um * (first + pitch) / 2}
c5 tap5 ground {per_um * pitch}
c6 tap6 ground {per_um * pitch}
c7 tap7 ground {per_um * pitch / 2}
.ends stim8_line_m3

* metal4 along the row in pi sections, its capacitance to the substrate from the area and
* fringe figures of the kit's Magic extraction rules, in aF/um2 and aF/um
.subckt stim8_line_m4 centre tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 ground width=2 first=310 pitch=220
.param per_um = {(8.42 * width + 2 * 36.68) * 1e-18}
r3 centre tap3 sky130_fd_pr__res_generic_m4 w={width} l={first}
r2 tap3 tap2 sky130_fd_pr__res_generic_m4 w={width} l={pitch}
r1 tap2 tap1 sky130_fd_pr__res_generic_m4 w={width} l={pitch}
r0 tap1 tap0 sky130_fd_pr__res_generic_m4 w={width} l={pitch}
r4 centre tap4 sky130_fd_pr__res_generic_m4 w={width} l={first}
r5 tap4 tap5 sky130_fd_pr__res_generic_m4 w={width} l={pitch}
r6 tap5 tap6 sky130_fd_pr__res_generic_m4 w={width} l={pitch}
r7 tap6 tap7 sky130_fd_pr__res_generic_m4 w={width} l={pitch}
ccentre centre ground {per_um * first}
c3 tap3 ground {per_um * (first + pitch) / 2}
c2 tap2 ground {per_um * pitch}
c1 tap1 ground {per_um * pitch}
c0 tap0 ground {per_um * pitch / 2}
c4 tap4 ground {per_um * (first + pitch) / 2}
c5 tap5 ground {per_um * pitch}
c6 tap6 ground {per_um * pitch}
c7 tap7 ground {per_um * pitch / 2}
.ends stim8_line_m4

* one wire of metal3 as a single pi section, capacitance as above
.subckt stim8_wire_m3 near far ground width=2 length=310
.param per_um = {(12.37 * width + 2 * 40.99) * 1e-18}
r near far sky130_fd_pr__res_generic_m3 w={width} l={length}
cnear near ground {per_um * length / 2}
cfar far ground {per_um * length / 2}
.ends stim8_wire_m3
