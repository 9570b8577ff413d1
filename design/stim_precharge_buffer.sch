v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=avdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=avss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=enable_hv}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=ibias}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=in}
C {opin.sym} -600 -300 0 0 {name=p6 lab=out}
T {bias, 1 ua a unit} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 220 0 0 {name=MPB W=4 L=4 nf=1 mult=10 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {bias diode, ten units at ibias} 40 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l1 lab=avdd}
C {lab_pin.sym} 20 250 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} -20 220 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 220 0 1 {name=l4 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 220 0 0 {name=MPT W=4 L=4 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, four units} 300 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 190 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} 280 250 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 240 220 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 280 220 0 1 {name=l8 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 220 0 0 {name=MPN W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {one unit feeds vbn diode} 560 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 190 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} 540 250 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} 500 220 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 540 220 0 1 {name=l12 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 220 0 0 {name=MPC W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {one unit feeds vcasn diode} 820 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 190 0 1 {name=l13 lab=avdd}
C {lab_pin.sym} 800 250 0 1 {name=l14 lab=vcasn}
C {lab_pin.sym} 760 220 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 800 220 0 1 {name=l16 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 220 0 0 {name=MNB W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sink unit diode} 1080 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 190 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 1060 250 0 1 {name=l18 lab=avss}
C {lab_pin.sym} 1020 220 0 0 {name=l19 lab=vbn}
C {lab_pin.sym} 1060 220 0 1 {name=l20 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 220 0 0 {name=MNV W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak diode sets fold node near 0.3 v} 1340 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 190 0 1 {name=l21 lab=vcasn}
C {lab_pin.sym} 1320 250 0 1 {name=l22 lab=avss}
C {lab_pin.sym} 1280 220 0 0 {name=l23 lab=vcasn}
C {lab_pin.sym} 1320 220 0 1 {name=l24 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 220 0 0 {name=MNP W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sink unit for vcasp branch} 1600 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 190 0 1 {name=l25 lab=vcasp}
C {lab_pin.sym} 1580 250 0 1 {name=l26 lab=avss}
C {lab_pin.sym} 1540 220 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 1580 220 0 1 {name=l28 lab=avss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 220 0 0 {name=MPV W=1 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak diode keeps load vsd near 0.6 v} 1860 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 190 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 1840 250 0 1 {name=l30 lab=vcasp}
C {lab_pin.sym} 1800 220 0 0 {name=l31 lab=vcasp}
C {lab_pin.sym} 1840 220 0 1 {name=l32 lab=avdd}
T {folded cascode amplifier} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 660 0 0 {name=MP1 W=40 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair, weak inversion} 40 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 20 690 0 1 {name=l34 lab=fold1}
C {lab_pin.sym} -20 660 0 0 {name=l35 lab=in}
C {lab_pin.sym} 20 660 0 1 {name=l36 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 660 0 0 {name=MP2 W=40 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair, weak inversion} 300 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 630 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 280 690 0 1 {name=l38 lab=fold2}
C {lab_pin.sym} 240 660 0 0 {name=l39 lab=master}
C {lab_pin.sym} 280 660 0 1 {name=l40 lab=tail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 660 0 0 {name=MN1 W=20 L=2 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sink, three units} 560 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 630 0 1 {name=l41 lab=fold1}
C {lab_pin.sym} 540 690 0 1 {name=l42 lab=avss}
C {lab_pin.sym} 500 660 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 540 660 0 1 {name=l44 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 660 0 0 {name=MN2 W=20 L=2 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sink, three units} 820 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 630 0 1 {name=l45 lab=fold2}
C {lab_pin.sym} 800 690 0 1 {name=l46 lab=avss}
C {lab_pin.sym} 760 660 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} 800 660 0 1 {name=l48 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 660 0 0 {name=MNC1 W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode} 1080 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 630 0 1 {name=l49 lab=mirror}
C {lab_pin.sym} 1060 690 0 1 {name=l50 lab=fold1}
C {lab_pin.sym} 1020 660 0 0 {name=l51 lab=vcasn}
C {lab_pin.sym} 1060 660 0 1 {name=l52 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 660 0 0 {name=MNC2 W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode} 1340 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 630 0 1 {name=l53 lab=gate}
C {lab_pin.sym} 1320 690 0 1 {name=l54 lab=fold2}
C {lab_pin.sym} 1280 660 0 0 {name=l55 lab=vcasn}
C {lab_pin.sym} 1320 660 0 1 {name=l56 lab=avss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 660 0 0 {name=MPL1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load unit} 1600 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 630 0 1 {name=l57 lab=avdd}
C {lab_pin.sym} 1580 690 0 1 {name=l58 lab=top1}
C {lab_pin.sym} 1540 660 0 0 {name=l59 lab=mirror}
C {lab_pin.sym} 1580 660 0 1 {name=l60 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1820 660 0 0 {name=MPL2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load unit} 1860 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 630 0 1 {name=l61 lab=avdd}
C {lab_pin.sym} 1840 690 0 1 {name=l62 lab=top2}
C {lab_pin.sym} 1800 660 0 0 {name=l63 lab=mirror}
C {lab_pin.sym} 1840 660 0 1 {name=l64 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 880 0 0 {name=MPC1 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load cascode} 40 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 850 0 1 {name=l65 lab=top1}
C {lab_pin.sym} 20 910 0 1 {name=l66 lab=mirror}
C {lab_pin.sym} -20 880 0 0 {name=l67 lab=vcasp}
C {lab_pin.sym} 20 880 0 1 {name=l68 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 880 0 0 {name=MPC2 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load cascode} 300 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 850 0 1 {name=l69 lab=top2}
C {lab_pin.sym} 280 910 0 1 {name=l70 lab=gate}
C {lab_pin.sym} 240 880 0 0 {name=l71 lab=vcasp}
C {lab_pin.sym} 280 880 0 1 {name=l72 lab=avdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 880 0 0 {name=CC model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {2 pf, dominant pole of the loop} 560 810 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 850 0 1 {name=l73 lab=gate}
C {lab_pin.sym} 520 910 0 1 {name=l74 lab=avss}
T {followers: the loop holds the master at in, ten open-loop copies drive out} 0 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1320 0 0 {name=MF1 W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {master follower, closes the loop} 40 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1290 0 1 {name=l75 lab=avdd}
C {lab_pin.sym} 20 1350 0 1 {name=l76 lab=master}
C {lab_pin.sym} -20 1320 0 0 {name=l77 lab=gate}
C {lab_pin.sym} 20 1320 0 1 {name=l78 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1320 0 0 {name=MS1 W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {master sink, one unit} 300 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1290 0 1 {name=l79 lab=master}
C {lab_pin.sym} 280 1350 0 1 {name=l80 lab=avss}
C {lab_pin.sym} 240 1320 0 0 {name=l81 lab=vbn}
C {lab_pin.sym} 280 1320 0 1 {name=l82 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1320 0 0 {name=MF2[9:0] W=10 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ten copies of the master, source the gate charge} 560 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1290 0 1 {name=l83 lab=avdd}
C {lab_pin.sym} 540 1350 0 1 {name=l84 lab=out}
C {lab_pin.sym} 500 1320 0 0 {name=l85 lab=gate}
C {lab_pin.sym} 540 1320 0 1 {name=l86 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 1320 0 0 {name=MS2[9:0] W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {ten sink units, same density as the master} 820 1250 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1290 0 1 {name=l87 lab=out}
C {lab_pin.sym} 800 1350 0 1 {name=l88 lab=avss}
C {lab_pin.sym} 760 1320 0 0 {name=l89 lab=vbn}
C {lab_pin.sym} 800 1320 0 1 {name=l90 lab=avss}
T {power-down} 0 1540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1760 0 0 {name=MPI W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable inverter, minimum} 40 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1730 0 1 {name=l91 lab=avdd}
C {lab_pin.sym} 20 1790 0 1 {name=l92 lab=enable_b}
C {lab_pin.sym} -20 1760 0 0 {name=l93 lab=enable_hv}
C {lab_pin.sym} 20 1760 0 1 {name=l94 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1760 0 0 {name=MNI W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable inverter, minimum} 300 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1730 0 1 {name=l95 lab=enable_b}
C {lab_pin.sym} 280 1790 0 1 {name=l96 lab=avss}
C {lab_pin.sym} 240 1760 0 0 {name=l97 lab=enable_hv}
C {lab_pin.sym} 280 1760 0 1 {name=l98 lab=avss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 1760 0 0 {name=MPOFF W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds pmos mirror off} 560 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1730 0 1 {name=l99 lab=avdd}
C {lab_pin.sym} 540 1790 0 1 {name=l100 lab=ibias}
C {lab_pin.sym} 500 1760 0 0 {name=l101 lab=enable_hv}
C {lab_pin.sym} 540 1760 0 1 {name=l102 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 1760 0 0 {name=MPOFF2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parks vcasp at avdd} 820 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1730 0 1 {name=l103 lab=avdd}
C {lab_pin.sym} 800 1790 0 1 {name=l104 lab=vcasp}
C {lab_pin.sym} 760 1760 0 0 {name=l105 lab=enable_hv}
C {lab_pin.sym} 800 1760 0 1 {name=l106 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1760 0 0 {name=MNOFF1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds sinks off} 1080 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 1730 0 1 {name=l107 lab=vbn}
C {lab_pin.sym} 1060 1790 0 1 {name=l108 lab=avss}
C {lab_pin.sym} 1020 1760 0 0 {name=l109 lab=enable_b}
C {lab_pin.sym} 1060 1760 0 1 {name=l110 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 1760 0 0 {name=MNOFF2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds cascodes off} 1340 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1730 0 1 {name=l111 lab=vcasn}
C {lab_pin.sym} 1320 1790 0 1 {name=l112 lab=avss}
C {lab_pin.sym} 1280 1760 0 0 {name=l113 lab=enable_b}
C {lab_pin.sym} 1320 1760 0 1 {name=l114 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 1760 0 0 {name=MNOFF3 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {followers off} 1600 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 1730 0 1 {name=l115 lab=gate}
C {lab_pin.sym} 1580 1790 0 1 {name=l116 lab=avss}
C {lab_pin.sym} 1540 1760 0 0 {name=l117 lab=enable_b}
C {lab_pin.sym} 1580 1760 0 1 {name=l118 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 1760 0 0 {name=MNOFF4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fold node starts low} 1860 1690 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 1730 0 1 {name=l119 lab=fold1}
C {lab_pin.sym} 1840 1790 0 1 {name=l120 lab=avss}
C {lab_pin.sym} 1800 1760 0 0 {name=l121 lab=enable_b}
C {lab_pin.sym} 1840 1760 0 1 {name=l122 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1980 0 0 {name=MNOFF5 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fold node starts low} 40 1910 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1950 0 1 {name=l123 lab=fold2}
C {lab_pin.sym} 20 2010 0 1 {name=l124 lab=avss}
C {lab_pin.sym} -20 1980 0 0 {name=l125 lab=enable_b}
C {lab_pin.sym} 20 1980 0 1 {name=l126 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 1980 0 0 {name=MNOFF6 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {master output to avss} 300 1910 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 1950 0 1 {name=l127 lab=master}
C {lab_pin.sym} 280 2010 0 1 {name=l128 lab=avss}
C {lab_pin.sym} 240 1980 0 0 {name=l129 lab=enable_b}
C {lab_pin.sym} 280 1980 0 1 {name=l130 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 1980 0 0 {name=MNOFF7 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {precharge line to avss} 560 1910 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 1950 0 1 {name=l131 lab=out}
C {lab_pin.sym} 540 2010 0 1 {name=l132 lab=avss}
C {lab_pin.sym} 500 1980 0 0 {name=l133 lab=enable_b}
C {lab_pin.sym} 540 1980 0 1 {name=l134 lab=avss}
