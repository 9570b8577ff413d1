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
C {ipin.sym} -600 -320 0 0 {name=p5 lab=inp}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=inn}
C {opin.sym} -600 -280 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPB W=4 L=4 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {bias diode, two units in one at ibias} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=avdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 0 0 0 {name=MPT W=4 L=4 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail, four units for 2x ibias} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 280 -30 0 1 {name=l6 lab=avdd}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MPN W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {one unit feeds vbn diode} 560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 30 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} 540 -30 0 1 {name=l10 lab=avdd}
C {lab_pin.sym} 500 0 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=MPC W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {one unit feeds vcasn diode} 820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 30 0 1 {name=l13 lab=vcasn}
C {lab_pin.sym} 800 -30 0 1 {name=l14 lab=avdd}
C {lab_pin.sym} 760 0 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MP1 W=40 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair, weak inversion for gain} 1080 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 30 0 1 {name=l17 lab=fold1}
C {lab_pin.sym} 1060 -30 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 1020 0 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MP2 W=40 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair, weak inversion for gain} 1340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 30 0 1 {name=l21 lab=fold2}
C {lab_pin.sym} 1320 -30 0 1 {name=l22 lab=tail}
C {lab_pin.sym} 1280 0 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=tail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 0 0 0 {name=MN1 W=20 L=2 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sink 1.5x ibias, small gate area for fast start} 1600 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=fold1}
C {lab_pin.sym} 1580 30 0 1 {name=l26 lab=avss}
C {lab_pin.sym} 1540 0 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 0 0 0 {name=MN2 W=20 L=2 nf=1 mult=3 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sink 1.5x ibias, small gate area for fast start} 1860 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=fold2}
C {lab_pin.sym} 1840 30 0 1 {name=l30 lab=avss}
C {lab_pin.sym} 1800 0 0 0 {name=l31 lab=vbn}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 220 0 0 {name=MNC1 W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode, wide for swing down to 0.5 v} 40 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=mirror}
C {lab_pin.sym} 20 250 0 1 {name=l34 lab=fold1}
C {lab_pin.sym} -20 220 0 0 {name=l35 lab=vcasn}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 220 0 0 {name=MNC2 W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cascode, wide for swing down to 0.5 v} 300 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 190 0 1 {name=l37 lab=out}
C {lab_pin.sym} 280 250 0 1 {name=l38 lab=fold2}
C {lab_pin.sym} 240 220 0 0 {name=l39 lab=vcasn}
C {lab_pin.sym} 280 220 0 1 {name=l40 lab=avss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 220 0 0 {name=MPL1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load unit at ibias/2} 560 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 250 0 1 {name=l41 lab=top1}
C {lab_pin.sym} 540 190 0 1 {name=l42 lab=avdd}
C {lab_pin.sym} 500 220 0 0 {name=l43 lab=mirror}
C {lab_pin.sym} 540 220 0 1 {name=l44 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 220 0 0 {name=MPL2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load unit at ibias/2} 820 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 250 0 1 {name=l45 lab=top2}
C {lab_pin.sym} 800 190 0 1 {name=l46 lab=avdd}
C {lab_pin.sym} 760 220 0 0 {name=l47 lab=mirror}
C {lab_pin.sym} 800 220 0 1 {name=l48 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 220 0 0 {name=MPC1 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load cascode} 1080 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 250 0 1 {name=l49 lab=mirror}
C {lab_pin.sym} 1060 190 0 1 {name=l50 lab=top1}
C {lab_pin.sym} 1020 220 0 0 {name=l51 lab=vcasp}
C {lab_pin.sym} 1060 220 0 1 {name=l52 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 220 0 0 {name=MPC2 W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load cascode} 1340 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 250 0 1 {name=l53 lab=out}
C {lab_pin.sym} 1320 190 0 1 {name=l54 lab=top2}
C {lab_pin.sym} 1280 220 0 0 {name=l55 lab=vcasp}
C {lab_pin.sym} 1320 220 0 1 {name=l56 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 220 0 0 {name=MNB W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sink unit diode at ibias/2} 1600 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 190 0 1 {name=l57 lab=vbn}
C {lab_pin.sym} 1580 250 0 1 {name=l58 lab=avss}
C {lab_pin.sym} 1540 220 0 0 {name=l59 lab=vbn}
C {lab_pin.sym} 1580 220 0 1 {name=l60 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 220 0 0 {name=MNV W=1 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak diode sets fold node near 0.3 v} 1860 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 190 0 1 {name=l61 lab=vcasn}
C {lab_pin.sym} 1840 250 0 1 {name=l62 lab=avss}
C {lab_pin.sym} 1800 220 0 0 {name=l63 lab=vcasn}
C {lab_pin.sym} 1840 220 0 1 {name=l64 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 440 0 0 {name=MNP W=20 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {sink unit for vcasp branch} 40 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 410 0 1 {name=l65 lab=vcasp}
C {lab_pin.sym} 20 470 0 1 {name=l66 lab=avss}
C {lab_pin.sym} -20 440 0 0 {name=l67 lab=vbn}
C {lab_pin.sym} 20 440 0 1 {name=l68 lab=avss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 440 0 0 {name=MPV W=1 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak diode keeps load vsd near 0.6 v} 300 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 470 0 1 {name=l69 lab=vcasp}
C {lab_pin.sym} 280 410 0 1 {name=l70 lab=avdd}
C {lab_pin.sym} 240 440 0 0 {name=l71 lab=vcasp}
C {lab_pin.sym} 280 440 0 1 {name=l72 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 440 0 0 {name=MPI W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable inverter, minimum} 560 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 470 0 1 {name=l73 lab=enable_b}
C {lab_pin.sym} 540 410 0 1 {name=l74 lab=avdd}
C {lab_pin.sym} 500 440 0 0 {name=l75 lab=enable_hv}
C {lab_pin.sym} 540 440 0 1 {name=l76 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 440 0 0 {name=MNI W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable inverter, minimum} 820 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 410 0 1 {name=l77 lab=enable_b}
C {lab_pin.sym} 800 470 0 1 {name=l78 lab=avss}
C {lab_pin.sym} 760 440 0 0 {name=l79 lab=enable_hv}
C {lab_pin.sym} 800 440 0 1 {name=l80 lab=avss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 440 0 0 {name=MPOFF W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds pmos mirror off} 1080 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 470 0 1 {name=l81 lab=ibias}
C {lab_pin.sym} 1060 410 0 1 {name=l82 lab=avdd}
C {lab_pin.sym} 1020 440 0 0 {name=l83 lab=enable_hv}
C {lab_pin.sym} 1060 440 0 1 {name=l84 lab=avdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 440 0 0 {name=MPOFF2 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {parks vcasp at avdd} 1340 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 470 0 1 {name=l85 lab=vcasp}
C {lab_pin.sym} 1320 410 0 1 {name=l86 lab=avdd}
C {lab_pin.sym} 1280 440 0 0 {name=l87 lab=enable_hv}
C {lab_pin.sym} 1320 440 0 1 {name=l88 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 440 0 0 {name=MNOFF1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds sinks off} 1600 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 410 0 1 {name=l89 lab=vbn}
C {lab_pin.sym} 1580 470 0 1 {name=l90 lab=avss}
C {lab_pin.sym} 1540 440 0 0 {name=l91 lab=enable_b}
C {lab_pin.sym} 1580 440 0 1 {name=l92 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1820 440 0 0 {name=MNOFF2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {holds cascodes off} 1860 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1840 410 0 1 {name=l93 lab=vcasn}
C {lab_pin.sym} 1840 470 0 1 {name=l94 lab=avss}
C {lab_pin.sym} 1800 440 0 0 {name=l95 lab=enable_b}
C {lab_pin.sym} 1840 440 0 1 {name=l96 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 660 0 0 {name=MNOFF4 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fold node starts low} 40 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=fold1}
C {lab_pin.sym} 20 690 0 1 {name=l98 lab=avss}
C {lab_pin.sym} -20 660 0 0 {name=l99 lab=enable_b}
C {lab_pin.sym} 20 660 0 1 {name=l100 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 660 0 0 {name=MNOFF5 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {fold node starts low} 300 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 630 0 1 {name=l101 lab=fold2}
C {lab_pin.sym} 280 690 0 1 {name=l102 lab=avss}
C {lab_pin.sym} 240 660 0 0 {name=l103 lab=enable_b}
C {lab_pin.sym} 280 660 0 1 {name=l104 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 660 0 0 {name=MNOFF3 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pulls output to avss} 560 590 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 630 0 1 {name=l105 lab=out}
C {lab_pin.sym} 540 690 0 1 {name=l106 lab=avss}
C {lab_pin.sym} 500 660 0 0 {name=l107 lab=enable_b}
C {lab_pin.sym} 540 660 0 1 {name=l108 lab=avss}
