* two leaves and a level above them, with sizes whose areas are known

.subckt leaf_mos a b avss
XM1 a b avss avss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=3 m=3
XM2 a b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

.subckt leaf_passive a avss
XC1 a avss sky130_fd_pr__cap_mim_m3_1 W=20 L=30 MF=2 m=2
XR1 a avss avss sky130_fd_pr__res_high_po W=0.69 L=100 mult=1 m=1
C1 a avss 1p
.ends

.subckt pair a b avss
x1 a b avss leaf_mos
x2 a avss leaf_passive
R1 a b sky130_fd_pr__res_generic_m4 w=2 l=100
.ends pair

* the cells that stim8 instantiates, each a known area
.subckt stim_channel a b avss
x1 a b avss pair
.ends

.subckt stim_bias_generator8 a avss
x1 a avss leaf_passive
x2 a avss leaf_passive
.ends

.subckt stim_replica a b avss
x1 a b avss leaf_mos
.ends

.subckt stim_level_shifter a b avss
x1 a b avss leaf_mos
.ends

.subckt stim_enable a b avss
XM1 a b avss avss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 ad=0.58 as=0.58 mult=1 m=1
.ends
