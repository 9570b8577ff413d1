v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -600 -400 0 0 {name=p1 lab=vx}
C {ipin.sym} -600 -380 0 0 {name=p2 lab=gate0}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=gate1}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=gate2}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=gate3}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=gate4}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=gate5}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=gate6}
C {ipin.sym} -600 -240 0 0 {name=p9 lab=gate_low}
C {ipin.sym} -600 -220 0 0 {name=p10 lab=vb1}
C {ipin.sym} -600 -200 0 0 {name=p11 lab=vb2}
C {ipin.sym} -600 -180 0 0 {name=p12 lab=vb3}
C {ipin.sym} -600 -160 0 0 {name=p13 lab=vb4}
C {iopin.sym} -600 -140 0 0 {name=p14 lab=drain1}
C {iopin.sym} -600 -120 0 0 {name=p15 lab=drain2}
C {iopin.sym} -600 -100 0 0 {name=p16 lab=drain3}
C {iopin.sym} -600 -80 0 0 {name=p17 lab=drain4}
C {iopin.sym} -600 -60 0 0 {name=p18 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -300 0 0 {name=M0 W=20 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=vx}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=gate0}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=avss}
T {unit: sigma 1.4 % at 2 uA, vdsat 0.18 V at 8 uA and 85 C} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -180 0 0 {name=M1[1:0] W=20 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -210 0 1 {name=l5 lab=vx}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=gate1}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 20 -180 0 1 {name=l8 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -60 0 0 {name=M2[3:0] W=20 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -90 0 1 {name=l9 lab=vx}
C {lab_pin.sym} -20 -60 0 0 {name=l10 lab=gate2}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=avss}
C {lab_pin.sym} 20 -60 0 1 {name=l12 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=M3[7:0] W=20 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=vx}
C {lab_pin.sym} -20 60 0 0 {name=l14 lab=gate3}
C {lab_pin.sym} 20 90 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 20 60 0 1 {name=l16 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 180 0 0 {name=M4[15:0] W=20 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 150 0 1 {name=l17 lab=vx}
C {lab_pin.sym} -20 180 0 0 {name=l18 lab=gate4}
C {lab_pin.sym} 20 210 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 20 180 0 1 {name=l20 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=M5[31:0] W=20 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l21 lab=vx}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=gate5}
C {lab_pin.sym} 20 330 0 1 {name=l23 lab=avss}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 420 0 0 {name=M6[63:0] W=20 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 390 0 1 {name=l25 lab=vx}
C {lab_pin.sym} -20 420 0 0 {name=l26 lab=gate6}
C {lab_pin.sym} 20 450 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 20 420 0 1 {name=l28 lab=avss}
T {64 units, one per bit weight} 60 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 560 0 0 {name=M7 W=20 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 530 0 1 {name=l29 lab=vx}
C {lab_pin.sym} -20 560 0 0 {name=l30 lab=gate_low}
C {lab_pin.sym} 20 590 0 1 {name=l31 lab=avss}
C {lab_pin.sym} 20 560 0 1 {name=l32 lab=avss}
T {compensation unit, carries the VBL level} 60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -300 0 0 {name=MR1[4:0] W=20 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -330 0 1 {name=l33 lab=drain1}
C {lab_pin.sym} 580 -300 0 0 {name=l34 lab=vb1}
C {lab_pin.sym} 620 -270 0 1 {name=l35 lab=avss}
C {lab_pin.sym} 620 -300 0 1 {name=l36 lab=avss}
T {replica 1: five units in parallel at a unit bias, drainK carries 5 k ILSB (10, 20, 30, 40 uA)} 660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -300 0 0 {name=MR2[4:0] W=20 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -330 0 1 {name=l37 lab=drain2}
C {lab_pin.sym} 980 -300 0 0 {name=l38 lab=vb2}
C {lab_pin.sym} 1020 -270 0 1 {name=l39 lab=avss}
C {lab_pin.sym} 1020 -300 0 1 {name=l40 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -300 0 0 {name=MR3[4:0] W=20 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -330 0 1 {name=l41 lab=drain3}
C {lab_pin.sym} 1380 -300 0 0 {name=l42 lab=vb3}
C {lab_pin.sym} 1420 -270 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 1420 -300 0 1 {name=l44 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -300 0 0 {name=MR4[4:0] W=20 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -330 0 1 {name=l45 lab=drain4}
C {lab_pin.sym} 1780 -300 0 0 {name=l46 lab=vb4}
C {lab_pin.sym} 1820 -270 0 1 {name=l47 lab=avss}
C {lab_pin.sym} 1820 -300 0 1 {name=l48 lab=avss}
T {a series-parallel replica carries about 0.83 of a unit's current in the kit model, so every replica unit sits at the unit's own bias} 600 -450 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -300 0 0 {name=MD W=20 L=4 nf=1 mult=68 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -330 0 1 {name=l49 lab=avss}
C {lab_pin.sym} 2380 -300 0 0 {name=l50 lab=avss}
C {lab_pin.sym} 2420 -270 0 1 {name=l51 lab=avss}
C {lab_pin.sym} 2420 -300 0 1 {name=l52 lab=avss}
T {dummy ring and two fillers of the drawn array, 68 units tied off as one device, since a dummy needs no draw of its own} 2460 -310 0 0 0.2 0.2 {}
