v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=dvdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=avdd}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=avss}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=in}
C {opin.sym} -400 -300 0 0 {name=p5 lab=out}
C {opin.sym} -400 -280 0 0 {name=p6 lab=out_b}
T {input inverter on dvdd} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNI W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=in_b}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=avss}
T {long to cut hot leakage} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPI W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=dvdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=in_b}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=dvdd}
T {long to cut hot leakage} 440 -60 0 0 0.2 0.2 {}
T {ratioed latch, no static current} 600 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MN1 W=5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=set_b}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=avss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=avss}
T {pull-down beats pair at 1.6 v gate, ss cold} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MN2 W=5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 1 {name=l13 lab=set}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=in_b}
C {lab_pin.sym} 1020 30 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=avss}
T {pull-down beats pair at 1.6 v gate, ss cold} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MP1 W=0.5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=set}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=set_b}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=avdd}
T {weak pair, ratio near 1:40 to pull-down} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 200 0 0 {name=MP2 W=0.5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 170 0 1 {name=l21 lab=avdd}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=set_b}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=set}
C {lab_pin.sym} 220 200 0 1 {name=l24 lab=avdd}
T {weak pair, ratio near 1:40 to pull-down} 240 140 0 0 0.2 0.2 {}
T {output buffers} 400 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=MNO W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 1 {name=l25 lab=out}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=set_b}
C {lab_pin.sym} 620 230 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=avss}
T {output buffer} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 200 0 0 {name=MPO W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=set_b}
C {lab_pin.sym} 820 230 0 1 {name=l31 lab=out}
C {lab_pin.sym} 820 200 0 1 {name=l32 lab=avdd}
T {output buffer} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=MNOB W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 170 0 1 {name=l33 lab=out_b}
C {lab_pin.sym} 980 200 0 0 {name=l34 lab=set}
C {lab_pin.sym} 1020 230 0 1 {name=l35 lab=avss}
C {lab_pin.sym} 1020 200 0 1 {name=l36 lab=avss}
T {output buffer} 1040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MPOB W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=set}
C {lab_pin.sym} 20 430 0 1 {name=l39 lab=out_b}
C {lab_pin.sym} 20 400 0 1 {name=l40 lab=avdd}
T {output buffer} 40 340 0 0 0.2 0.2 {}
T {keepers, hold the low side without dvdd} 400 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 400 0 0 {name=MNK1 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 1 {name=l41 lab=set_b}
C {lab_pin.sym} 580 400 0 0 {name=l42 lab=set}
C {lab_pin.sym} 620 430 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 620 400 0 1 {name=l44 lab=avss}
T {minimum, barely slows a flip} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 400 0 0 {name=MNK2 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 370 0 1 {name=l45 lab=set}
C {lab_pin.sym} 780 400 0 0 {name=l46 lab=set_b}
C {lab_pin.sym} 820 430 0 1 {name=l47 lab=avss}
C {lab_pin.sym} 820 400 0 1 {name=l48 lab=avss}
T {minimum, barely slows a flip} 840 340 0 0 0.2 0.2 {}
T {wire estimates} 1200 400 0 0 0.3 0.3 {}
C {capa.sym} 1200 500 0 0 {name=CW0 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 470 0 1 {name=l49 lab=set}
C {lab_pin.sym} 1200 530 0 1 {name=l50 lab=avss}
C {capa.sym} 1300 500 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 470 0 1 {name=l51 lab=set_b}
C {lab_pin.sym} 1300 530 0 1 {name=l52 lab=avss}
C {capa.sym} 1400 500 0 0 {name=CW2 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 470 0 1 {name=l53 lab=out}
C {lab_pin.sym} 1400 530 0 1 {name=l54 lab=avss}
C {capa.sym} 1500 500 0 0 {name=CW3 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 470 0 1 {name=l55 lab=out_b}
C {lab_pin.sym} 1500 530 0 1 {name=l56 lab=avss}
C {capa.sym} 1600 500 0 0 {name=CW4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 470 0 1 {name=l57 lab=in}
C {lab_pin.sym} 1600 530 0 1 {name=l58 lab=avss}
