v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -1400 0 0 {name=p1 lab=avdd}
C {iopin.sym} -1400 -1380 0 0 {name=p2 lab=avss}
C {ipin.sym} -1400 -1360 0 0 {name=p3 lab=enable_hv}
C {iopin.sym} -1400 -1340 0 0 {name=p4 lab=iref}
C {opin.sym} -1400 -1320 0 0 {name=p5 lab=vref}
C {iopin.sym} -1400 -1300 0 0 {name=p6 lab=drain1}
C {iopin.sym} -1400 -1280 0 0 {name=p7 lab=drain2}
C {iopin.sym} -1400 -1260 0 0 {name=p8 lab=drain3}
C {iopin.sym} -1400 -1240 0 0 {name=p9 lab=drain4}
C {iopin.sym} -1400 -1220 0 0 {name=p10 lab=amp1}
C {iopin.sym} -1400 -1200 0 0 {name=p11 lab=amp2}
C {iopin.sym} -1400 -1180 0 0 {name=p12 lab=amp3}
C {iopin.sym} -1400 -1160 0 0 {name=p13 lab=amp4}
C {iopin.sym} -1400 -1140 0 0 {name=p14 lab=vb1}
C {iopin.sym} -1400 -1120 0 0 {name=p15 lab=vb2}
C {iopin.sym} -1400 -1100 0 0 {name=p16 lab=vb3}
C {iopin.sym} -1400 -1080 0 0 {name=p17 lab=vb4}
C {iopin.sym} -1400 -1060 0 0 {name=p18 lab=bias0}
C {iopin.sym} -1400 -1040 0 0 {name=p19 lab=bias1}
C {iopin.sym} -1400 -1020 0 0 {name=p20 lab=bias2}
C {iopin.sym} -1400 -1000 0 0 {name=p21 lab=bias3}
C {iopin.sym} -1400 -980 0 0 {name=p22 lab=bias4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 -1200 0 0 {name=MNR[1:0] W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 ua unit, weak inversion, gain error only} -960 -1160 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 -1230 0 1 {name=l1 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} -1020 -1200 0 0 {name=l2 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} -980 -1170 0 1 {name=l3 sig_type=std_logic lab=avss}
C {lab_pin.sym} -980 -1200 0 1 {name=l4 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -740 -1200 0 0 {name=MNRC[1:0] W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked diode cascode, equal vds} -700 -1160 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 -1230 0 1 {name=l5 sig_type=std_logic lab=iref}
C {lab_pin.sym} -760 -1200 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} -720 -1170 0 1 {name=l7 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} -720 -1200 0 1 {name=l8 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 -1000 0 0 {name=MNEP W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable switch, small drop} -960 -960 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 -1030 0 1 {name=l9 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -1020 -1000 0 0 {name=l10 sig_type=std_logic lab=enable_hv}
C {lab_pin.sym} -980 -970 0 1 {name=l11 sig_type=std_logic lab=nswp}
C {lab_pin.sym} -980 -1000 0 1 {name=l12 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -740 -1000 0 0 {name=MNCP[9:0] W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pmos reference 10 ua, cascode} -700 -960 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 -1030 0 1 {name=l13 sig_type=std_logic lab=nswp}
C {lab_pin.sym} -760 -1000 0 0 {name=l14 sig_type=std_logic lab=iref}
C {lab_pin.sym} -720 -970 0 1 {name=l15 sig_type=std_logic lab=ncasp}
C {lab_pin.sym} -720 -1000 0 1 {name=l16 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -480 -1000 0 0 {name=MNP[9:0] W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pmos reference 10 ua, wakes the pmos gates} -440 -960 0 0 0.2 0.2 {}
C {lab_pin.sym} -460 -1030 0 1 {name=l17 sig_type=std_logic lab=ncasp}
C {lab_pin.sym} -500 -1000 0 0 {name=l18 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} -460 -970 0 1 {name=l19 sig_type=std_logic lab=avss}
C {lab_pin.sym} -460 -1000 0 1 {name=l20 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 -800 0 0 {name=MNEB0 W=4 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable switch, small drop} -960 -760 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 -830 0 1 {name=l21 sig_type=std_logic lab=bias0}
C {lab_pin.sym} -1020 -800 0 0 {name=l22 sig_type=std_logic lab=enable_hv}
C {lab_pin.sym} -980 -770 0 1 {name=l23 sig_type=std_logic lab=nswb0}
C {lab_pin.sym} -980 -800 0 1 {name=l24 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -740 -800 0 0 {name=MNCB0[7:0] W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {a1 bias 8 ua, cascode} -700 -760 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 -830 0 1 {name=l25 sig_type=std_logic lab=nswb0}
C {lab_pin.sym} -760 -800 0 0 {name=l26 sig_type=std_logic lab=iref}
C {lab_pin.sym} -720 -770 0 1 {name=l27 sig_type=std_logic lab=ncasb0}
C {lab_pin.sym} -720 -800 0 1 {name=l28 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -480 -800 0 0 {name=MNB0[7:0] W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {a1 bias 8 ua} -440 -760 0 0 0.2 0.2 {}
C {lab_pin.sym} -460 -830 0 1 {name=l29 sig_type=std_logic lab=ncasb0}
C {lab_pin.sym} -500 -800 0 0 {name=l30 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} -460 -770 0 1 {name=l31 sig_type=std_logic lab=avss}
C {lab_pin.sym} -460 -800 0 1 {name=l32 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 -600 0 0 {name=MNEB1 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable switch, small drop} -960 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 -630 0 1 {name=l33 sig_type=std_logic lab=bias1}
C {lab_pin.sym} -1020 -600 0 0 {name=l34 sig_type=std_logic lab=enable_hv}
C {lab_pin.sym} -980 -570 0 1 {name=l35 sig_type=std_logic lab=nswb1}
C {lab_pin.sym} -980 -600 0 1 {name=l36 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -740 -600 0 0 {name=MNCB1[2:0] W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ab1 bias 3 ua, cascode} -700 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 -630 0 1 {name=l37 sig_type=std_logic lab=nswb1}
C {lab_pin.sym} -760 -600 0 0 {name=l38 sig_type=std_logic lab=iref}
C {lab_pin.sym} -720 -570 0 1 {name=l39 sig_type=std_logic lab=ncasb1}
C {lab_pin.sym} -720 -600 0 1 {name=l40 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -480 -600 0 0 {name=MNB1[2:0] W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ab1 bias 3 ua} -440 -560 0 0 0.2 0.2 {}
C {lab_pin.sym} -460 -630 0 1 {name=l41 sig_type=std_logic lab=ncasb1}
C {lab_pin.sym} -500 -600 0 0 {name=l42 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} -460 -570 0 1 {name=l43 sig_type=std_logic lab=avss}
C {lab_pin.sym} -460 -600 0 1 {name=l44 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 -400 0 0 {name=MNEB2 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable switch, small drop} -960 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 -430 0 1 {name=l45 sig_type=std_logic lab=bias2}
C {lab_pin.sym} -1020 -400 0 0 {name=l46 sig_type=std_logic lab=enable_hv}
C {lab_pin.sym} -980 -370 0 1 {name=l47 sig_type=std_logic lab=nswb2}
C {lab_pin.sym} -980 -400 0 1 {name=l48 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -740 -400 0 0 {name=MNCB2[2:0] W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ab2 bias 3 ua, cascode} -700 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 -430 0 1 {name=l49 sig_type=std_logic lab=nswb2}
C {lab_pin.sym} -760 -400 0 0 {name=l50 sig_type=std_logic lab=iref}
C {lab_pin.sym} -720 -370 0 1 {name=l51 sig_type=std_logic lab=ncasb2}
C {lab_pin.sym} -720 -400 0 1 {name=l52 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -480 -400 0 0 {name=MNB2[2:0] W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ab2 bias 3 ua} -440 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -460 -430 0 1 {name=l53 sig_type=std_logic lab=ncasb2}
C {lab_pin.sym} -500 -400 0 0 {name=l54 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} -460 -370 0 1 {name=l55 sig_type=std_logic lab=avss}
C {lab_pin.sym} -460 -400 0 1 {name=l56 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 -200 0 0 {name=MNEB3 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable switch, small drop} -960 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 -230 0 1 {name=l57 sig_type=std_logic lab=bias3}
C {lab_pin.sym} -1020 -200 0 0 {name=l58 sig_type=std_logic lab=enable_hv}
C {lab_pin.sym} -980 -170 0 1 {name=l59 sig_type=std_logic lab=nswb3}
C {lab_pin.sym} -980 -200 0 1 {name=l60 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -740 -200 0 0 {name=MNCB3[2:0] W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ab3 bias 3 ua, cascode} -700 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 -230 0 1 {name=l61 sig_type=std_logic lab=nswb3}
C {lab_pin.sym} -760 -200 0 0 {name=l62 sig_type=std_logic lab=iref}
C {lab_pin.sym} -720 -170 0 1 {name=l63 sig_type=std_logic lab=ncasb3}
C {lab_pin.sym} -720 -200 0 1 {name=l64 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -480 -200 0 0 {name=MNB3[2:0] W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ab3 bias 3 ua} -440 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} -460 -230 0 1 {name=l65 sig_type=std_logic lab=ncasb3}
C {lab_pin.sym} -500 -200 0 0 {name=l66 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} -460 -170 0 1 {name=l67 sig_type=std_logic lab=avss}
C {lab_pin.sym} -460 -200 0 1 {name=l68 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 0 0 0 {name=MNEB4 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable switch, small drop} -960 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 -30 0 1 {name=l69 sig_type=std_logic lab=bias4}
C {lab_pin.sym} -1020 0 0 0 {name=l70 sig_type=std_logic lab=enable_hv}
C {lab_pin.sym} -980 30 0 1 {name=l71 sig_type=std_logic lab=nswb4}
C {lab_pin.sym} -980 0 0 1 {name=l72 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -740 0 0 0 {name=MNCB4[2:0] W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ab4 bias 3 ua, cascode} -700 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 -30 0 1 {name=l73 sig_type=std_logic lab=nswb4}
C {lab_pin.sym} -760 0 0 0 {name=l74 sig_type=std_logic lab=iref}
C {lab_pin.sym} -720 30 0 1 {name=l75 sig_type=std_logic lab=ncasb4}
C {lab_pin.sym} -720 0 0 1 {name=l76 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -480 0 0 0 {name=MNB4[2:0] W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ab4 bias 3 ua} -440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} -460 -30 0 1 {name=l77 sig_type=std_logic lab=ncasb4}
C {lab_pin.sym} -500 0 0 0 {name=l78 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} -460 30 0 1 {name=l79 sig_type=std_logic lab=avss}
C {lab_pin.sym} -460 0 0 1 {name=l80 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1000 200 0 0 {name=MPR[4:0] W=4 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {2 ua unit, large area and vov for matching} -960 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 170 0 1 {name=l81 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -1020 200 0 0 {name=l82 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} -980 230 0 1 {name=l83 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} -980 200 0 1 {name=l84 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -740 200 0 0 {name=MPRC[4:0] W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked diode cascode, equal vds} -700 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 170 0 1 {name=l85 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} -760 200 0 0 {name=l86 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -720 230 0 1 {name=l87 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -720 200 0 1 {name=l88 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -480 200 0 0 {name=MPOFFM W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {power-down pull-up} -440 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -460 170 0 1 {name=l89 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -500 200 0 0 {name=l90 sig_type=std_logic lab=enable_hv}
C {lab_pin.sym} -460 230 0 1 {name=l91 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} -460 200 0 1 {name=l92 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -220 200 0 0 {name=MPOFFC W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {power-down pull-up} -180 240 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 170 0 1 {name=l93 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -240 200 0 0 {name=l94 sig_type=std_logic lab=enable_hv}
C {lab_pin.sym} -200 230 0 1 {name=l95 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -200 200 0 1 {name=l96 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1000 400 0 0 {name=MP1[4:0] W=4 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {5 units, 10 ua, five replica units} -960 440 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 370 0 1 {name=l97 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -1020 400 0 0 {name=l98 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} -980 430 0 1 {name=l99 sig_type=std_logic lab=pdrain1}
C {lab_pin.sym} -980 400 0 1 {name=l100 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -740 400 0 0 {name=MPC1[4:0] W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked diode cascode, equal vds} -700 440 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 370 0 1 {name=l101 sig_type=std_logic lab=pdrain1}
C {lab_pin.sym} -760 400 0 0 {name=l102 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -720 430 0 1 {name=l103 sig_type=std_logic lab=drain1}
C {lab_pin.sym} -720 400 0 1 {name=l104 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1000 600 0 0 {name=MP2[9:0] W=4 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {10 units, 20 ua, five replica units} -960 640 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 570 0 1 {name=l105 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -1020 600 0 0 {name=l106 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} -980 630 0 1 {name=l107 sig_type=std_logic lab=pdrain2}
C {lab_pin.sym} -980 600 0 1 {name=l108 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -740 600 0 0 {name=MPC2[9:0] W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked diode cascode, equal vds} -700 640 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 570 0 1 {name=l109 sig_type=std_logic lab=pdrain2}
C {lab_pin.sym} -760 600 0 0 {name=l110 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -720 630 0 1 {name=l111 sig_type=std_logic lab=drain2}
C {lab_pin.sym} -720 600 0 1 {name=l112 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1000 800 0 0 {name=MP3[14:0] W=4 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {15 units, 30 ua, five replica units} -960 840 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 770 0 1 {name=l113 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -1020 800 0 0 {name=l114 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} -980 830 0 1 {name=l115 sig_type=std_logic lab=pdrain3}
C {lab_pin.sym} -980 800 0 1 {name=l116 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -740 800 0 0 {name=MPC3[14:0] W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked diode cascode, equal vds} -700 840 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 770 0 1 {name=l117 sig_type=std_logic lab=pdrain3}
C {lab_pin.sym} -760 800 0 0 {name=l118 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -720 830 0 1 {name=l119 sig_type=std_logic lab=drain3}
C {lab_pin.sym} -720 800 0 1 {name=l120 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1000 1000 0 0 {name=MP4[19:0] W=4 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {20 units, 40 ua, five replica units} -960 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 970 0 1 {name=l121 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -1020 1000 0 0 {name=l122 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} -980 1030 0 1 {name=l123 sig_type=std_logic lab=pdrain4}
C {lab_pin.sym} -980 1000 0 1 {name=l124 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -740 1000 0 0 {name=MPC4[19:0] W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked diode cascode, equal vds} -700 1040 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 970 0 1 {name=l125 sig_type=std_logic lab=pdrain4}
C {lab_pin.sym} -760 1000 0 0 {name=l126 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -720 1030 0 1 {name=l127 sig_type=std_logic lab=drain4}
C {lab_pin.sym} -720 1000 0 1 {name=l128 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1000 1200 0 0 {name=MPV W=4 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {1 unit, 2 ua} -960 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 1170 0 1 {name=l129 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -1020 1200 0 0 {name=l130 sig_type=std_logic lab=pmirror}
C {lab_pin.sym} -980 1230 0 1 {name=l131 sig_type=std_logic lab=pvref}
C {lab_pin.sym} -980 1200 0 1 {name=l132 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -740 1200 0 0 {name=MPVC W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {stacked diode cascode, equal vds} -700 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 1170 0 1 {name=l133 sig_type=std_logic lab=pvref}
C {lab_pin.sym} -760 1200 0 0 {name=l134 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -720 1230 0 1 {name=l135 sig_type=std_logic lab=vref}
C {lab_pin.sym} -720 1200 0 1 {name=l136 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/res_high_po.sym} -480 1200 0 0 {name=RV W=0.69 L=320 model=res_high_po spiceprefix=X mult=1}
T {about 0.3 v at 2 ua} -440 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 1170 0 1 {name=l137 sig_type=std_logic lab=vref}
C {lab_pin.sym} -480 1230 0 1 {name=l138 sig_type=std_logic lab=avss}
C {lab_pin.sym} -500 1200 0 0 {name=l139 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -220 1200 0 0 {name=CV model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
T {vref decoupling, five ota inputs} -180 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} -220 1170 0 1 {name=l140 sig_type=std_logic lab=vref}
C {lab_pin.sym} -220 1230 0 1 {name=l141 sig_type=std_logic lab=avss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 200 0 0 {name=MPINV W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, static logic} 80 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 170 0 1 {name=l142 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 200 0 0 {name=l143 sig_type=std_logic lab=enable_hv}
C {lab_pin.sym} 60 230 0 1 {name=l144 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 60 200 0 1 {name=l145 sig_type=std_logic lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=MNINV W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {minimum, static logic} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 0 1 {name=l146 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 280 200 0 0 {name=l147 sig_type=std_logic lab=enable_hv}
C {lab_pin.sym} 320 230 0 1 {name=l148 sig_type=std_logic lab=avss}
C {lab_pin.sym} 320 200 0 1 {name=l149 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 1400 0 0 {name=MF1 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {follower, wide for gm at 8 ua} -960 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 1370 0 1 {name=l150 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -1020 1400 0 0 {name=l151 sig_type=std_logic lab=amp1}
C {lab_pin.sym} -980 1430 0 1 {name=l152 sig_type=std_logic lab=vb1}
C {lab_pin.sym} -980 1400 0 1 {name=l153 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -740 1400 0 0 {name=MNEF1 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable switch, small drop} -700 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 1370 0 1 {name=l154 sig_type=std_logic lab=vb1}
C {lab_pin.sym} -760 1400 0 0 {name=l155 sig_type=std_logic lab=enable_hv}
C {lab_pin.sym} -720 1430 0 1 {name=l156 sig_type=std_logic lab=nswf1}
C {lab_pin.sym} -720 1400 0 1 {name=l157 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -480 1400 0 0 {name=MNF1[7:0] W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {follower sink 8 ua, no cascode for headroom} -440 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} -460 1370 0 1 {name=l158 sig_type=std_logic lab=nswf1}
C {lab_pin.sym} -500 1400 0 0 {name=l159 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} -460 1430 0 1 {name=l160 sig_type=std_logic lab=avss}
C {lab_pin.sym} -460 1400 0 1 {name=l161 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -220 1400 0 0 {name=MNOFF1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {power-down pull-down} -180 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 1370 0 1 {name=l162 sig_type=std_logic lab=vb1}
C {lab_pin.sym} -240 1400 0 0 {name=l163 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -200 1430 0 1 {name=l164 sig_type=std_logic lab=avss}
C {lab_pin.sym} -200 1400 0 1 {name=l165 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 1400 0 0 {name=MNOFFD1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {power-down pull-down, cc starts empty} 860 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1370 0 1 {name=l166 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 800 1400 0 0 {name=l167 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 840 1430 0 1 {name=l168 sig_type=std_logic lab=avss}
C {lab_pin.sym} 840 1400 0 1 {name=l169 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 1400 0 0 {name=CC1[1:0] model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
T {miller 40 pf, crossover below follower pole} 80 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 1370 0 1 {name=l170 sig_type=std_logic lab=amp1}
C {lab_pin.sym} 40 1430 0 1 {name=l171 sig_type=std_logic lab=comp1}
C {sky130_fd_pr/res_high_po.sym} 300 1400 0 0 {name=RZ1 W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
T {nulling, lhp zero near crossover} 340 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1370 0 1 {name=l172 sig_type=std_logic lab=comp1}
C {lab_pin.sym} 300 1430 0 1 {name=l173 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 280 1400 0 0 {name=l174 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1400 0 0 {name=CD1[1:0] model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
T {40 pf, keeps the inner miller loop stable} 600 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 1370 0 1 {name=l175 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 560 1430 0 1 {name=l176 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 1600 0 0 {name=MF2 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {follower, wide for gm at 8 ua} -960 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 1570 0 1 {name=l177 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -1020 1600 0 0 {name=l178 sig_type=std_logic lab=amp2}
C {lab_pin.sym} -980 1630 0 1 {name=l179 sig_type=std_logic lab=vb2}
C {lab_pin.sym} -980 1600 0 1 {name=l180 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -740 1600 0 0 {name=MNEF2 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable switch, small drop} -700 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 1570 0 1 {name=l181 sig_type=std_logic lab=vb2}
C {lab_pin.sym} -760 1600 0 0 {name=l182 sig_type=std_logic lab=enable_hv}
C {lab_pin.sym} -720 1630 0 1 {name=l183 sig_type=std_logic lab=nswf2}
C {lab_pin.sym} -720 1600 0 1 {name=l184 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -480 1600 0 0 {name=MNF2[7:0] W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {follower sink 8 ua, no cascode for headroom} -440 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} -460 1570 0 1 {name=l185 sig_type=std_logic lab=nswf2}
C {lab_pin.sym} -500 1600 0 0 {name=l186 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} -460 1630 0 1 {name=l187 sig_type=std_logic lab=avss}
C {lab_pin.sym} -460 1600 0 1 {name=l188 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -220 1600 0 0 {name=MNOFF2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {power-down pull-down} -180 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 1570 0 1 {name=l189 sig_type=std_logic lab=vb2}
C {lab_pin.sym} -240 1600 0 0 {name=l190 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -200 1630 0 1 {name=l191 sig_type=std_logic lab=avss}
C {lab_pin.sym} -200 1600 0 1 {name=l192 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 1600 0 0 {name=MNOFFD2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {power-down pull-down, cc starts empty} 860 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1570 0 1 {name=l193 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 800 1600 0 0 {name=l194 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 840 1630 0 1 {name=l195 sig_type=std_logic lab=avss}
C {lab_pin.sym} 840 1600 0 1 {name=l196 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 1600 0 0 {name=CC2[1:0] model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
T {miller 40 pf, crossover below follower pole} 80 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 1570 0 1 {name=l197 sig_type=std_logic lab=amp2}
C {lab_pin.sym} 40 1630 0 1 {name=l198 sig_type=std_logic lab=comp2}
C {sky130_fd_pr/res_high_po.sym} 300 1600 0 0 {name=RZ2 W=0.69 L=14 model=res_high_po spiceprefix=X mult=1}
T {nulling, lhp zero near crossover} 340 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1570 0 1 {name=l199 sig_type=std_logic lab=comp2}
C {lab_pin.sym} 300 1630 0 1 {name=l200 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 280 1600 0 0 {name=l201 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1600 0 0 {name=CD2[2:0] model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
T {60 pf, keeps the inner miller loop stable} 600 1640 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 1570 0 1 {name=l202 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 560 1630 0 1 {name=l203 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 1800 0 0 {name=MF3 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {follower, wide for gm at 8 ua} -960 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 1770 0 1 {name=l204 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -1020 1800 0 0 {name=l205 sig_type=std_logic lab=amp3}
C {lab_pin.sym} -980 1830 0 1 {name=l206 sig_type=std_logic lab=vb3}
C {lab_pin.sym} -980 1800 0 1 {name=l207 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -740 1800 0 0 {name=MNEF3 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable switch, small drop} -700 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 1770 0 1 {name=l208 sig_type=std_logic lab=vb3}
C {lab_pin.sym} -760 1800 0 0 {name=l209 sig_type=std_logic lab=enable_hv}
C {lab_pin.sym} -720 1830 0 1 {name=l210 sig_type=std_logic lab=nswf3}
C {lab_pin.sym} -720 1800 0 1 {name=l211 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -480 1800 0 0 {name=MNF3[7:0] W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {follower sink 8 ua, no cascode for headroom} -440 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} -460 1770 0 1 {name=l212 sig_type=std_logic lab=nswf3}
C {lab_pin.sym} -500 1800 0 0 {name=l213 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} -460 1830 0 1 {name=l214 sig_type=std_logic lab=avss}
C {lab_pin.sym} -460 1800 0 1 {name=l215 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -220 1800 0 0 {name=MNOFF3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {power-down pull-down} -180 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 1770 0 1 {name=l216 sig_type=std_logic lab=vb3}
C {lab_pin.sym} -240 1800 0 0 {name=l217 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -200 1830 0 1 {name=l218 sig_type=std_logic lab=avss}
C {lab_pin.sym} -200 1800 0 1 {name=l219 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 1800 0 0 {name=MNOFFD3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {power-down pull-down, cc starts empty} 860 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1770 0 1 {name=l220 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 800 1800 0 0 {name=l221 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 840 1830 0 1 {name=l222 sig_type=std_logic lab=avss}
C {lab_pin.sym} 840 1800 0 1 {name=l223 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 1800 0 0 {name=CC3[1:0] model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
T {miller 40 pf, crossover below follower pole} 80 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 1770 0 1 {name=l224 sig_type=std_logic lab=amp3}
C {lab_pin.sym} 40 1830 0 1 {name=l225 sig_type=std_logic lab=comp3}
C {sky130_fd_pr/res_high_po.sym} 300 1800 0 0 {name=RZ3 W=0.69 L=10 model=res_high_po spiceprefix=X mult=1}
T {nulling, lhp zero near crossover} 340 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1770 0 1 {name=l226 sig_type=std_logic lab=comp3}
C {lab_pin.sym} 300 1830 0 1 {name=l227 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 280 1800 0 0 {name=l228 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1800 0 0 {name=CD3[2:0] model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
T {60 pf, keeps the inner miller loop stable} 600 1840 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 1770 0 1 {name=l229 sig_type=std_logic lab=drain3}
C {lab_pin.sym} 560 1830 0 1 {name=l230 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1000 2000 0 0 {name=MF4 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {follower, wide for gm at 8 ua} -960 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} -980 1970 0 1 {name=l231 sig_type=std_logic lab=avdd}
C {lab_pin.sym} -1020 2000 0 0 {name=l232 sig_type=std_logic lab=amp4}
C {lab_pin.sym} -980 2030 0 1 {name=l233 sig_type=std_logic lab=vb4}
C {lab_pin.sym} -980 2000 0 1 {name=l234 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -740 2000 0 0 {name=MNEF4 W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable switch, small drop} -700 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} -720 1970 0 1 {name=l235 sig_type=std_logic lab=vb4}
C {lab_pin.sym} -760 2000 0 0 {name=l236 sig_type=std_logic lab=enable_hv}
C {lab_pin.sym} -720 2030 0 1 {name=l237 sig_type=std_logic lab=nswf4}
C {lab_pin.sym} -720 2000 0 1 {name=l238 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -480 2000 0 0 {name=MNF4[7:0] W=8 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {follower sink 8 ua, no cascode for headroom} -440 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} -460 1970 0 1 {name=l239 sig_type=std_logic lab=nswf4}
C {lab_pin.sym} -500 2000 0 0 {name=l240 sig_type=std_logic lab=nmirror}
C {lab_pin.sym} -460 2030 0 1 {name=l241 sig_type=std_logic lab=avss}
C {lab_pin.sym} -460 2000 0 1 {name=l242 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -220 2000 0 0 {name=MNOFF4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {power-down pull-down} -180 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 1970 0 1 {name=l243 sig_type=std_logic lab=vb4}
C {lab_pin.sym} -240 2000 0 0 {name=l244 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -200 2030 0 1 {name=l245 sig_type=std_logic lab=avss}
C {lab_pin.sym} -200 2000 0 1 {name=l246 sig_type=std_logic lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 820 2000 0 0 {name=MNOFFD4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {power-down pull-down, cc starts empty} 860 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 840 1970 0 1 {name=l247 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 800 2000 0 0 {name=l248 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} 840 2030 0 1 {name=l249 sig_type=std_logic lab=avss}
C {lab_pin.sym} 840 2000 0 1 {name=l250 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 2000 0 0 {name=CC4[1:0] model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
T {miller 40 pf, crossover below follower pole} 80 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 1970 0 1 {name=l251 sig_type=std_logic lab=amp4}
C {lab_pin.sym} 40 2030 0 1 {name=l252 sig_type=std_logic lab=comp4}
C {sky130_fd_pr/res_high_po.sym} 300 2000 0 0 {name=RZ4 W=0.69 L=6 model=res_high_po spiceprefix=X mult=1}
T {nulling, lhp zero near crossover} 340 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1970 0 1 {name=l253 sig_type=std_logic lab=comp4}
C {lab_pin.sym} 300 2030 0 1 {name=l254 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 280 2000 0 0 {name=l255 sig_type=std_logic lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 2000 0 0 {name=CD4[2:0] model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
T {60 pf, keeps the inner miller loop stable} 600 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 1970 0 1 {name=l256 sig_type=std_logic lab=drain4}
C {lab_pin.sym} 560 2030 0 1 {name=l257 sig_type=std_logic lab=avss}
