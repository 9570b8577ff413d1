v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=avss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=dvdd}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=enable_shifted}
C {opin.sym} -400 -300 0 0 {name=p5 lab=enable_hv}
T {replica of a shifter with a low input, pull-down a third as strong} 0 0 0 0 0.3 0.3 {}
T {ready rises only after every shifter can be flipped} 200 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNRI W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l1 lab=replica_gate}
C {lab_pin.sym} 380 0 0 0 {name=l2 lab=avss}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=avss}
T {as shifter input inverter} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPRI W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=dvdd}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=avss}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=replica_gate}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=dvdd}
T {as shifter input inverter} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MNR W=3 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=ready_b}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=replica_gate}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=avss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=avss}
T {weaker than shifter pull-down, flips last} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MPR1 W=0.5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 1 {name=l13 lab=avdd}
C {lab_pin.sym} 980 0 0 0 {name=l14 lab=ready}
C {lab_pin.sym} 1020 30 0 1 {name=l15 lab=ready_b}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=avdd}
T {as shifter pair} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MPR2 W=0.5 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=avdd}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=ready_b}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=ready}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=avdd}
T {as shifter pair} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=MNR2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 170 0 1 {name=l21 lab=ready}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=ready_b}
C {lab_pin.sym} 220 230 0 1 {name=l23 lab=avss}
C {lab_pin.sym} 220 200 0 1 {name=l24 lab=avss}
T {starts latch not ready at power-up} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 200 0 0 {name=MPL W=10 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=avdd}
C {lab_pin.sym} 420 230 0 1 {name=l27 lab=ready_b}
C {lab_pin.sym} 420 200 0 1 {name=l28 lab=avdd}
T {off, its leakage clears ready once dvdd is gone} 440 140 0 0 0.2 0.2 {}
T {gate the shifted enable} 600 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=MNG0 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 1 {name=l29 lab=enable_b}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=enable_shifted}
C {lab_pin.sym} 820 230 0 1 {name=l31 lab=g_stack0}
C {lab_pin.sym} 820 200 0 1 {name=l32 lab=avss}
T {logic} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=MNG1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 170 0 1 {name=l33 lab=g_stack0}
C {lab_pin.sym} 980 200 0 0 {name=l34 lab=ready}
C {lab_pin.sym} 1020 230 0 1 {name=l35 lab=avss}
C {lab_pin.sym} 1020 200 0 1 {name=l36 lab=avss}
T {logic} 1040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=MPG0 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=enable_shifted}
C {lab_pin.sym} 20 430 0 1 {name=l39 lab=enable_b}
C {lab_pin.sym} 20 400 0 1 {name=l40 lab=avdd}
T {logic} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 400 0 0 {name=MPG1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 370 0 1 {name=l41 lab=avdd}
C {lab_pin.sym} 180 400 0 0 {name=l42 lab=ready}
C {lab_pin.sym} 220 430 0 1 {name=l43 lab=enable_b}
C {lab_pin.sym} 220 400 0 1 {name=l44 lab=avdd}
T {logic} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 400 0 0 {name=MNO W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 370 0 1 {name=l45 lab=enable_hv}
C {lab_pin.sym} 380 400 0 0 {name=l46 lab=enable_b}
C {lab_pin.sym} 420 430 0 1 {name=l47 lab=avss}
C {lab_pin.sym} 420 400 0 1 {name=l48 lab=avss}
T {drives every block} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=MPO W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 1 {name=l49 lab=avdd}
C {lab_pin.sym} 580 400 0 0 {name=l50 lab=enable_b}
C {lab_pin.sym} 620 430 0 1 {name=l51 lab=enable_hv}
C {lab_pin.sym} 620 400 0 1 {name=l52 lab=avdd}
T {drives every block} 640 340 0 0 0.2 0.2 {}
T {wire estimates} 1000 600 0 0 0.3 0.3 {}
C {capa.sym} 1000 700 0 0 {name=CW0 m=1 value=0.2p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 670 0 1 {name=l53 lab=enable_hv}
C {lab_pin.sym} 1000 730 0 1 {name=l54 lab=avss}
C {capa.sym} 1100 700 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 670 0 1 {name=l55 lab=ready}
C {lab_pin.sym} 1100 730 0 1 {name=l56 lab=avss}
C {capa.sym} 1200 700 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 670 0 1 {name=l57 lab=ready_b}
C {lab_pin.sym} 1200 730 0 1 {name=l58 lab=avss}
T {clear ready when dvdd is lost} 0 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 800 0 0 {name=MND W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 770 0 1 {name=l59 lab=dvdd_lost}
C {lab_pin.sym} 180 800 0 0 {name=l60 lab=dvdd}
C {lab_pin.sym} 220 830 0 1 {name=l61 lab=avss}
C {lab_pin.sym} 220 800 0 1 {name=l62 lab=avss}
T {trips near 1 v of dvdd} 240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 800 0 0 {name=MPD W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 770 0 1 {name=l63 lab=avdd}
C {lab_pin.sym} 380 800 0 0 {name=l64 lab=enable_b}
C {lab_pin.sym} 420 830 0 1 {name=l65 lab=dvdd_lost}
C {lab_pin.sym} 420 800 0 1 {name=l66 lab=avdd}
T {about 4 ua, only while enabled} 440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 800 0 0 {name=MNCL W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 770 0 1 {name=l67 lab=ready}
C {lab_pin.sym} 580 800 0 0 {name=l68 lab=dvdd_lost}
C {lab_pin.sym} 620 830 0 1 {name=l69 lab=avss}
C {lab_pin.sym} 620 800 0 1 {name=l70 lab=avss}
T {beats the latch pmos} 640 740 0 0 0.2 0.2 {}
C {capa.sym} 1300 700 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 670 0 1 {name=l71 lab=dvdd_lost}
C {lab_pin.sym} 1300 730 0 1 {name=l72 lab=avss}
