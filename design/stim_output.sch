v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=avdd}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=avss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=enable_hv}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=gate}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=out}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=vx}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MA W=300 L=0.5 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {vdsat 0.12 v at 1.022 ma hot, body on vx} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=out}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vx}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vx}
C {capa.sym} 260 0 0 0 {name=CDPW m=1 value=0.15p footprint=1206 device="ceramic capacitor"}
T {p-well to deep n-well junction, 21 x 36 um at 4.7 v; a capacitor, since the kit diode has about 1e-12 ohm of series resistance, which broke dc convergence} 300 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} 260 30 0 1 {name=l6 lab=vx}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MPI W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable inverter, minimum} 560 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=enable_b}
C {lab_pin.sym} 540 -30 0 1 {name=l8 lab=avdd}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=enable_hv}
C {lab_pin.sym} 540 0 0 1 {name=l10 lab=avdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 0 0 0 {name=MNI W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {enable inverter, minimum} 820 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l11 lab=enable_b}
C {lab_pin.sym} 800 30 0 1 {name=l12 lab=avss}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=enable_hv}
C {lab_pin.sym} 800 0 0 1 {name=l14 lab=avss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=MNCLAMP W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clamps gate in power-down} 1080 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -30 0 1 {name=l15 lab=gate}
C {lab_pin.sym} 1060 30 0 1 {name=l16 lab=avss}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=enable_b}
C {lab_pin.sym} 1060 0 0 1 {name=l18 lab=avss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CC model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
T {12.8 pf, dominant pole of the a1 loop} 1340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=comp}
C {lab_pin.sym} 1300 30 0 1 {name=l20 lab=avss}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=RZ W=0.69 L=15.9 model=res_high_po spiceprefix=X mult=1}
T {8 kohm, lhp zero near the crossover, where the level lines resonate with the electrode on out} 1600 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 -30 0 1 {name=l21 lab=gate}
C {lab_pin.sym} 1560 30 0 1 {name=l22 lab=comp}
C {lab_pin.sym} 1540 0 0 0 {name=l23 lab=avss}
