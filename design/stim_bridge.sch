v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=enable_hv}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=anodic_hv}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=cathodic_hv}
C {iopin.sym} -400 -280 0 0 {name=p6 lab=ela}
C {iopin.sym} -400 -260 0 0 {name=p7 lab=elb}
C {iopin.sym} -400 -240 0 0 {name=p8 lab=out}
T {phase requests, both at once opens every switch} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MNAI W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=anodic_b}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=anodic_hv}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=avss}
T {logic} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MPAI W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=anodic_hv}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=anodic_b}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=avdd}
T {logic} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MNCI W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=cathodic_b}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=cathodic_hv}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=avss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=avss}
T {logic} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPCI W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=avdd}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=cathodic_hv}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=cathodic_b}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=avdd}
T {logic} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MNRA0 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 1 {name=l17 lab=request_a_b}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=enable_hv}
C {lab_pin.sym} 1020 30 0 1 {name=l19 lab=ra_stack0}
C {lab_pin.sym} 1020 0 0 1 {name=l20 lab=avss}
T {stack of three} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MNRA1 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l21 lab=ra_stack0}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=anodic_hv}
C {lab_pin.sym} 20 230 0 1 {name=l23 lab=ra_stack1}
C {lab_pin.sym} 20 200 0 1 {name=l24 lab=avss}
T {stack of three} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=MNRA2 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 170 0 1 {name=l25 lab=ra_stack1}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=cathodic_b}
C {lab_pin.sym} 220 230 0 1 {name=l27 lab=avss}
C {lab_pin.sym} 220 200 0 1 {name=l28 lab=avss}
T {stack of three} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 200 0 0 {name=MPRA0 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=enable_hv}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=request_a_b}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=avdd}
T {logic} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=MPRA1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 1 {name=l33 lab=avdd}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=anodic_hv}
C {lab_pin.sym} 620 230 0 1 {name=l35 lab=request_a_b}
C {lab_pin.sym} 620 200 0 1 {name=l36 lab=avdd}
T {logic} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 200 0 0 {name=MPRA2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 1 {name=l37 lab=avdd}
C {lab_pin.sym} 780 200 0 0 {name=l38 lab=cathodic_b}
C {lab_pin.sym} 820 230 0 1 {name=l39 lab=request_a_b}
C {lab_pin.sym} 820 200 0 1 {name=l40 lab=avdd}
T {logic} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=MNRC0 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 170 0 1 {name=l41 lab=request_c_b}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=enable_hv}
C {lab_pin.sym} 1020 230 0 1 {name=l43 lab=rc_stack0}
C {lab_pin.sym} 1020 200 0 1 {name=l44 lab=avss}
T {stack of three} 1040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MNRC1 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l45 lab=rc_stack0}
C {lab_pin.sym} -20 400 0 0 {name=l46 lab=cathodic_hv}
C {lab_pin.sym} 20 430 0 1 {name=l47 lab=rc_stack1}
C {lab_pin.sym} 20 400 0 1 {name=l48 lab=avss}
T {stack of three} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=MNRC2 W=1.5 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 370 0 1 {name=l49 lab=rc_stack1}
C {lab_pin.sym} 180 400 0 0 {name=l50 lab=anodic_b}
C {lab_pin.sym} 220 430 0 1 {name=l51 lab=avss}
C {lab_pin.sym} 220 400 0 1 {name=l52 lab=avss}
T {stack of three} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 400 0 0 {name=MPRC0 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=avdd}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=enable_hv}
C {lab_pin.sym} 420 430 0 1 {name=l55 lab=request_c_b}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=avdd}
T {logic} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=MPRC1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 1 {name=l57 lab=avdd}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=cathodic_hv}
C {lab_pin.sym} 620 430 0 1 {name=l59 lab=request_c_b}
C {lab_pin.sym} 620 400 0 1 {name=l60 lab=avdd}
T {logic} 640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 400 0 0 {name=MPRC2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 370 0 1 {name=l61 lab=avdd}
C {lab_pin.sym} 780 400 0 0 {name=l62 lab=anodic_b}
C {lab_pin.sym} 820 430 0 1 {name=l63 lab=request_c_b}
C {lab_pin.sym} 820 400 0 1 {name=l64 lab=avdd}
T {logic} 840 340 0 0 0.2 0.2 {}
T {break before make, a phase waits for the other one's delayed last driver} 1000 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MPNA0 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l65 lab=avdd}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=request_a_b}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=na_stack0}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=avdd}
T {stack of two} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 600 0 0 {name=MPNA1 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 570 0 1 {name=l69 lab=na_stack0}
C {lab_pin.sym} 180 600 0 0 {name=l70 lab=hold_c}
C {lab_pin.sym} 220 630 0 1 {name=l71 lab=phase_a}
C {lab_pin.sym} 220 600 0 1 {name=l72 lab=avdd}
T {stack of two} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=MNNA0 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 570 0 1 {name=l73 lab=phase_a}
C {lab_pin.sym} 380 600 0 0 {name=l74 lab=request_a_b}
C {lab_pin.sym} 420 630 0 1 {name=l75 lab=avss}
C {lab_pin.sym} 420 600 0 1 {name=l76 lab=avss}
T {logic} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=MNNA1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 570 0 1 {name=l77 lab=phase_a}
C {lab_pin.sym} 580 600 0 0 {name=l78 lab=hold_c}
C {lab_pin.sym} 620 630 0 1 {name=l79 lab=avss}
C {lab_pin.sym} 620 600 0 1 {name=l80 lab=avss}
T {logic} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 600 0 0 {name=MPNC0 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 570 0 1 {name=l81 lab=avdd}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=request_c_b}
C {lab_pin.sym} 820 630 0 1 {name=l83 lab=nc_stack0}
C {lab_pin.sym} 820 600 0 1 {name=l84 lab=avdd}
T {stack of two} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 600 0 0 {name=MPNC1 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 570 0 1 {name=l85 lab=nc_stack0}
C {lab_pin.sym} 980 600 0 0 {name=l86 lab=hold_a}
C {lab_pin.sym} 1020 630 0 1 {name=l87 lab=phase_c}
C {lab_pin.sym} 1020 600 0 1 {name=l88 lab=avdd}
T {stack of two} 1040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MNNC0 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l89 lab=phase_c}
C {lab_pin.sym} -20 800 0 0 {name=l90 lab=request_c_b}
C {lab_pin.sym} 20 830 0 1 {name=l91 lab=avss}
C {lab_pin.sym} 20 800 0 1 {name=l92 lab=avss}
T {logic} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 800 0 0 {name=MNNC1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 770 0 1 {name=l93 lab=phase_c}
C {lab_pin.sym} 180 800 0 0 {name=l94 lab=hold_a}
C {lab_pin.sym} 220 830 0 1 {name=l95 lab=avss}
C {lab_pin.sym} 220 800 0 1 {name=l96 lab=avss}
T {logic} 240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=MNHA1 W=0.42 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 770 0 1 {name=l97 lab=hold_a_b}
C {lab_pin.sym} 380 800 0 0 {name=l98 lab=drive_an}
C {lab_pin.sym} 420 830 0 1 {name=l99 lab=avss}
C {lab_pin.sym} 420 800 0 1 {name=l100 lab=avss}
T {long, sets dead time} 440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 800 0 0 {name=MPHA1 W=0.42 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 770 0 1 {name=l101 lab=avdd}
C {lab_pin.sym} 580 800 0 0 {name=l102 lab=drive_an}
C {lab_pin.sym} 620 830 0 1 {name=l103 lab=hold_a_b}
C {lab_pin.sym} 620 800 0 1 {name=l104 lab=avdd}
T {long, sets dead time} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 800 0 0 {name=MNHA2 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 770 0 1 {name=l105 lab=hold_a}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=hold_a_b}
C {lab_pin.sym} 820 830 0 1 {name=l107 lab=avss}
C {lab_pin.sym} 820 800 0 1 {name=l108 lab=avss}
T {long, sets dead time} 840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 800 0 0 {name=MPHA2 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 770 0 1 {name=l109 lab=avdd}
C {lab_pin.sym} 980 800 0 0 {name=l110 lab=hold_a_b}
C {lab_pin.sym} 1020 830 0 1 {name=l111 lab=hold_a}
C {lab_pin.sym} 1020 800 0 1 {name=l112 lab=avdd}
T {long, sets dead time} 1040 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=MNHC1 W=0.42 L=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 970 0 1 {name=l113 lab=hold_c_b}
C {lab_pin.sym} -20 1000 0 0 {name=l114 lab=drive_cn}
C {lab_pin.sym} 20 1030 0 1 {name=l115 lab=avss}
C {lab_pin.sym} 20 1000 0 1 {name=l116 lab=avss}
T {long, sets dead time} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1000 0 0 {name=MPHC1 W=0.42 L=10 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 970 0 1 {name=l117 lab=avdd}
C {lab_pin.sym} 180 1000 0 0 {name=l118 lab=drive_cn}
C {lab_pin.sym} 220 1030 0 1 {name=l119 lab=hold_c_b}
C {lab_pin.sym} 220 1000 0 1 {name=l120 lab=avdd}
T {long, sets dead time} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1000 0 0 {name=MNHC2 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 970 0 1 {name=l121 lab=hold_c}
C {lab_pin.sym} 380 1000 0 0 {name=l122 lab=hold_c_b}
C {lab_pin.sym} 420 1030 0 1 {name=l123 lab=avss}
C {lab_pin.sym} 420 1000 0 1 {name=l124 lab=avss}
T {long, sets dead time} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1000 0 0 {name=MPHC2 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 970 0 1 {name=l125 lab=avdd}
C {lab_pin.sym} 580 1000 0 0 {name=l126 lab=hold_c_b}
C {lab_pin.sym} 620 1030 0 1 {name=l127 lab=hold_c}
C {lab_pin.sym} 620 1000 0 1 {name=l128 lab=avdd}
T {long, sets dead time} 640 940 0 0 0.2 0.2 {}
T {switch drivers} 800 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1000 0 0 {name=MNA1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 970 0 1 {name=l129 lab=phase_a_b}
C {lab_pin.sym} 980 1000 0 0 {name=l130 lab=phase_a}
C {lab_pin.sym} 1020 1030 0 1 {name=l131 lab=avss}
C {lab_pin.sym} 1020 1000 0 1 {name=l132 lab=avss}
T {logic} 1040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MPA1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 1 {name=l133 lab=avdd}
C {lab_pin.sym} -20 1200 0 0 {name=l134 lab=phase_a}
C {lab_pin.sym} 20 1230 0 1 {name=l135 lab=phase_a_b}
C {lab_pin.sym} 20 1200 0 1 {name=l136 lab=avdd}
T {logic} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1200 0 0 {name=MNA2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1170 0 1 {name=l137 lab=phase_a_buf}
C {lab_pin.sym} 180 1200 0 0 {name=l138 lab=phase_a_b}
C {lab_pin.sym} 220 1230 0 1 {name=l139 lab=avss}
C {lab_pin.sym} 220 1200 0 1 {name=l140 lab=avss}
T {predriver} 240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1200 0 0 {name=MPA2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1170 0 1 {name=l141 lab=avdd}
C {lab_pin.sym} 380 1200 0 0 {name=l142 lab=phase_a_b}
C {lab_pin.sym} 420 1230 0 1 {name=l143 lab=phase_a_buf}
C {lab_pin.sym} 420 1200 0 1 {name=l144 lab=avdd}
T {predriver} 440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1200 0 0 {name=MNA3 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1170 0 1 {name=l145 lab=drive_ap}
C {lab_pin.sym} 580 1200 0 0 {name=l146 lab=phase_a_buf}
C {lab_pin.sym} 620 1230 0 1 {name=l147 lab=avss}
C {lab_pin.sym} 620 1200 0 1 {name=l148 lab=avss}
T {driver, 0.5 pf of gates} 640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1200 0 0 {name=MPA3 W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1170 0 1 {name=l149 lab=avdd}
C {lab_pin.sym} 780 1200 0 0 {name=l150 lab=phase_a_buf}
C {lab_pin.sym} 820 1230 0 1 {name=l151 lab=drive_ap}
C {lab_pin.sym} 820 1200 0 1 {name=l152 lab=avdd}
T {driver, 0.5 pf of gates} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1200 0 0 {name=MNA4 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1170 0 1 {name=l153 lab=drive_an}
C {lab_pin.sym} 980 1200 0 0 {name=l154 lab=drive_ap}
C {lab_pin.sym} 1020 1230 0 1 {name=l155 lab=avss}
C {lab_pin.sym} 1020 1200 0 1 {name=l156 lab=avss}
T {driver, 0.2 pf of gates} 1040 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1400 0 0 {name=MPA4 W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1370 0 1 {name=l157 lab=avdd}
C {lab_pin.sym} -20 1400 0 0 {name=l158 lab=drive_ap}
C {lab_pin.sym} 20 1430 0 1 {name=l159 lab=drive_an}
C {lab_pin.sym} 20 1400 0 1 {name=l160 lab=avdd}
T {driver, 0.2 pf of gates} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1400 0 0 {name=MNC1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1370 0 1 {name=l161 lab=phase_c_b}
C {lab_pin.sym} 180 1400 0 0 {name=l162 lab=phase_c}
C {lab_pin.sym} 220 1430 0 1 {name=l163 lab=avss}
C {lab_pin.sym} 220 1400 0 1 {name=l164 lab=avss}
T {logic} 240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1400 0 0 {name=MPC1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1370 0 1 {name=l165 lab=avdd}
C {lab_pin.sym} 380 1400 0 0 {name=l166 lab=phase_c}
C {lab_pin.sym} 420 1430 0 1 {name=l167 lab=phase_c_b}
C {lab_pin.sym} 420 1400 0 1 {name=l168 lab=avdd}
T {logic} 440 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1400 0 0 {name=MNC2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1370 0 1 {name=l169 lab=phase_c_buf}
C {lab_pin.sym} 580 1400 0 0 {name=l170 lab=phase_c_b}
C {lab_pin.sym} 620 1430 0 1 {name=l171 lab=avss}
C {lab_pin.sym} 620 1400 0 1 {name=l172 lab=avss}
T {predriver} 640 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1400 0 0 {name=MPC2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1370 0 1 {name=l173 lab=avdd}
C {lab_pin.sym} 780 1400 0 0 {name=l174 lab=phase_c_b}
C {lab_pin.sym} 820 1430 0 1 {name=l175 lab=phase_c_buf}
C {lab_pin.sym} 820 1400 0 1 {name=l176 lab=avdd}
T {predriver} 840 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1400 0 0 {name=MNC3 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1370 0 1 {name=l177 lab=drive_cp}
C {lab_pin.sym} 980 1400 0 0 {name=l178 lab=phase_c_buf}
C {lab_pin.sym} 1020 1430 0 1 {name=l179 lab=avss}
C {lab_pin.sym} 1020 1400 0 1 {name=l180 lab=avss}
T {driver, 0.5 pf of gates} 1040 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1600 0 0 {name=MPC3 W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1570 0 1 {name=l181 lab=avdd}
C {lab_pin.sym} -20 1600 0 0 {name=l182 lab=phase_c_buf}
C {lab_pin.sym} 20 1630 0 1 {name=l183 lab=drive_cp}
C {lab_pin.sym} 20 1600 0 1 {name=l184 lab=avdd}
T {driver, 0.5 pf of gates} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1600 0 0 {name=MNC4 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1570 0 1 {name=l185 lab=drive_cn}
C {lab_pin.sym} 180 1600 0 0 {name=l186 lab=drive_cp}
C {lab_pin.sym} 220 1630 0 1 {name=l187 lab=avss}
C {lab_pin.sym} 220 1600 0 1 {name=l188 lab=avss}
T {driver, 0.2 pf of gates} 240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1600 0 0 {name=MPC4 W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1570 0 1 {name=l189 lab=avdd}
C {lab_pin.sym} 380 1600 0 0 {name=l190 lab=drive_cp}
C {lab_pin.sym} 420 1630 0 1 {name=l191 lab=drive_cn}
C {lab_pin.sym} 420 1600 0 1 {name=l192 lab=avdd}
T {driver, 0.2 pf of gates} 440 1540 0 0 0.2 0.2 {}
T {high side} 600 1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1600 0 0 {name=MS1 W=80 L=0.5 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1570 0 1 {name=l193 lab=avdd}
C {lab_pin.sym} 780 1600 0 0 {name=l194 lab=drive_ap}
C {lab_pin.sym} 820 1630 0 1 {name=l195 lab=ela}
C {lab_pin.sym} 820 1600 0 1 {name=l196 lab=avdd}
T {ron under 100 ohm at ss cold} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1600 0 0 {name=MS2 W=80 L=0.5 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1570 0 1 {name=l197 lab=avdd}
C {lab_pin.sym} 980 1600 0 0 {name=l198 lab=drive_cp}
C {lab_pin.sym} 1020 1630 0 1 {name=l199 lab=elb}
C {lab_pin.sym} 1020 1600 0 1 {name=l200 lab=avdd}
T {ron under 100 ohm at ss cold} 1040 1540 0 0 0.2 0.2 {}
T {low side, the pfet carries the current once out is above about 2.5 v} 0 1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1800 0 0 {name=MS3 W=100 L=0.5 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1770 0 1 {name=l201 lab=ela}
C {lab_pin.sym} 180 1800 0 0 {name=l202 lab=drive_cn}
C {lab_pin.sym} 220 1830 0 1 {name=l203 lab=out}
C {lab_pin.sym} 220 1800 0 1 {name=l204 lab=avss}
T {ron under 50 ohm, out below 2.5 v} 240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1800 0 0 {name=MS4 W=100 L=0.5 nf=10 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1770 0 1 {name=l205 lab=elb}
C {lab_pin.sym} 380 1800 0 0 {name=l206 lab=drive_an}
C {lab_pin.sym} 420 1830 0 1 {name=l207 lab=out}
C {lab_pin.sym} 420 1800 0 1 {name=l208 lab=avss}
T {ron under 50 ohm, out below 2.5 v} 440 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1800 0 0 {name=MS3P W=200 L=0.5 nf=20 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1770 0 1 {name=l209 lab=ela}
C {lab_pin.sym} 580 1800 0 0 {name=l210 lab=drive_cp}
C {lab_pin.sym} 620 1830 0 1 {name=l211 lab=out}
C {lab_pin.sym} 620 1800 0 1 {name=l212 lab=avdd}
T {ron under 50 ohm, out above 2.5 v} 640 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1800 0 0 {name=MS4P W=200 L=0.5 nf=20 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1770 0 1 {name=l213 lab=elb}
C {lab_pin.sym} 780 1800 0 0 {name=l214 lab=drive_ap}
C {lab_pin.sym} 820 1830 0 1 {name=l215 lab=out}
C {lab_pin.sym} 820 1800 0 1 {name=l216 lab=avdd}
T {ron under 50 ohm, out above 2.5 v} 840 1740 0 0 0.2 0.2 {}
T {wire estimates} 1400 1100 0 0 0.3 0.3 {}
C {capa.sym} 1400 1200 0 0 {name=CW0 m=1 value=0.5p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 1170 0 1 {name=l217 lab=ela}
C {lab_pin.sym} 1400 1230 0 1 {name=l218 lab=avss}
C {capa.sym} 1500 1200 0 0 {name=CW1 m=1 value=0.5p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1170 0 1 {name=l219 lab=elb}
C {lab_pin.sym} 1500 1230 0 1 {name=l220 lab=avss}
C {capa.sym} 1600 1200 0 0 {name=CW2 m=1 value=0.2p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1170 0 1 {name=l221 lab=out}
C {lab_pin.sym} 1600 1230 0 1 {name=l222 lab=avss}
C {capa.sym} 1700 1200 0 0 {name=CW3 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 1170 0 1 {name=l223 lab=drive_ap}
C {lab_pin.sym} 1700 1230 0 1 {name=l224 lab=avss}
C {capa.sym} 1800 1200 0 0 {name=CW4 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1170 0 1 {name=l225 lab=drive_an}
C {lab_pin.sym} 1800 1230 0 1 {name=l226 lab=avss}
C {capa.sym} 1900 1200 0 0 {name=CW5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 1170 0 1 {name=l227 lab=drive_cp}
C {lab_pin.sym} 1900 1230 0 1 {name=l228 lab=avss}
C {capa.sym} 2000 1200 0 0 {name=CW6 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 1170 0 1 {name=l229 lab=drive_cn}
C {lab_pin.sym} 2000 1230 0 1 {name=l230 lab=avss}
T {dummy path for the sink current while no phase is on} 0 2000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2000 0 0 {name=MSDA W=20 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1970 0 1 {name=l231 lab=avdd}
C {lab_pin.sym} 180 2000 0 0 {name=l232 lab=drive_an}
C {lab_pin.sym} 220 2030 0 1 {name=l233 lab=dummy_mid}
C {lab_pin.sym} 220 2000 0 1 {name=l234 lab=avdd}
T {opens as the anodic low side closes, 0.3 v at 1 ma} 240 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2000 0 0 {name=MSDC W=20 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1970 0 1 {name=l235 lab=dummy_mid}
C {lab_pin.sym} 380 2000 0 0 {name=l236 lab=drive_cn}
C {lab_pin.sym} 420 2030 0 1 {name=l237 lab=out}
C {lab_pin.sym} 420 2000 0 1 {name=l238 lab=avdd}
T {opens as the cathodic low side closes, 0.3 v at 1 ma} 440 1940 0 0 0.2 0.2 {}
