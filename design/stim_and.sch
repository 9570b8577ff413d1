v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=a}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=b}
C {opin.sym} -400 -300 0 0 {name=p5 lab=out}
T {nand} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=MNA W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=out_b}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=a}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=stack}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=avss}
T {as stim_enable's gate, loaded by one inverter} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MNB W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=stack}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=b}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=avss}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=avss}
T {as stim_enable's gate, loaded by one inverter} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=MPA W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 1 {name=l9 lab=avdd}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=a}
C {lab_pin.sym} 620 230 0 1 {name=l11 lab=out_b}
C {lab_pin.sym} 620 200 0 1 {name=l12 lab=avdd}
T {as stim_enable's gate, loaded by one inverter} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 200 0 0 {name=MPB W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 1 {name=l13 lab=avdd}
C {lab_pin.sym} 780 200 0 0 {name=l14 lab=b}
C {lab_pin.sym} 820 230 0 1 {name=l15 lab=out_b}
C {lab_pin.sym} 820 200 0 1 {name=l16 lab=avdd}
T {as stim_enable's gate, loaded by one inverter} 840 140 0 0 0.2 0.2 {}
T {output inverter} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=MNO W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 370 0 1 {name=l17 lab=out}
C {lab_pin.sym} 180 400 0 0 {name=l18 lab=out_b}
C {lab_pin.sym} 220 430 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 220 400 0 1 {name=l20 lab=avss}
T {same drive as stim_enable's output} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 400 0 0 {name=MPO W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 370 0 1 {name=l21 lab=avdd}
C {lab_pin.sym} 380 400 0 0 {name=l22 lab=out_b}
C {lab_pin.sym} 420 430 0 1 {name=l23 lab=out}
C {lab_pin.sym} 420 400 0 1 {name=l24 lab=avdd}
T {same drive as stim_enable's output, twice the nmos for equal edges} 440 340 0 0 0.2 0.2 {}
T {wire estimates} 1000 300 0 0 0.3 0.3 {}
C {capa.sym} 1000 400 0 0 {name=CW0 m=1 value=0.2p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 370 0 1 {name=l25 lab=out}
C {lab_pin.sym} 1000 430 0 1 {name=l26 lab=avss}
T {the channel's enable line to every block} 1040 340 0 0 0.2 0.2 {}
C {capa.sym} 1200 400 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 370 0 1 {name=l27 lab=out_b}
C {lab_pin.sym} 1200 430 0 1 {name=l28 lab=avss}
