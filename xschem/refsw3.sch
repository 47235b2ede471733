v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VREFP LEG} 0 -420 0 0 0.4 0.4 {}
T {VREFN LEG} 0 -120 0 0 0.4 0.4 {}
T {PARK LEG} 0 180 0 0 0.4 0.4 {}
T {Each leg turns off through a strong device and on through a weak one, so the leg that is
leaving opens before the one that is arriving closes. The N-side cell takes UP and DN swapped.} 0 460 0 0 0.25 0.25 {}
T {Widths scale with S, the plate in units of C, the legs as S fingers of one width. The drivers clamp
at 0.42 um below S = 1; the VREFN leg lengthens instead, so its R x C holds down to the trim bits.} 0 520 0 0 0.25 0.25 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=UP}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=DN}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=VREFP}
C {iopin.sym} -300 -190 0 0 {name=p4 lab=VCM}
C {iopin.sym} -300 -160 0 0 {name=p5 lab=VREFN}
C {opin.sym} -280 -110 0 0 {name=p6 lab=BP}
C {iopin.sym} -300 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -30 0 0 {name=p8 lab=VSS}
C {code_shown.sym} -320 50 0 0 {name=s1 only_toplevel=false value=".param S=1"}
C {sky130_fd_pr/pfet_01v8.sym} 0 -330 0 0 {name=MP1 L=0.15 W="'max(0.42,2*S)'" model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {strong: opens the leg in 30 ps} 40 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -360 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -330 0 0 {name=l2 lab=UP}
C {lab_pin.sym} 20 -300 0 1 {name=l3 lab=gp}
C {lab_pin.sym} 20 -330 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -230 0 0 {name=MN1 L=0.5 W="'max(0.42,0.5*S)'" model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {weak, long L: closes the leg late} 40 -270 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -260 0 1 {name=l5 lab=gp}
C {lab_pin.sym} -20 -230 0 0 {name=l6 lab=UP}
C {lab_pin.sym} 20 -200 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -230 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -330 0 0 {name=MPL L=0.35 W="'max(0.42,5*S)'" model=pfet_01v8_lvt nf="'max(1,int(S))'" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {1.45 kOhm at S = 1 passing 1.25 V, R x C near 95 ps} 340 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -360 0 1 {name=l9 lab=VREFP}
C {lab_pin.sym} 280 -330 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 320 -300 0 1 {name=l11 lab=BP}
C {lab_pin.sym} 320 -330 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -30 0 0 {name=MP2 L=0.15 W="'max(0.42,0.8*S)'" model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {inverts DN for the skewed driver} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -60 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 -30 0 0 {name=l14 lab=DN}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=dnb}
C {lab_pin.sym} 20 -30 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 70 0 0 {name=MN2 L=0.15 W="'max(0.42,0.4*S)'" model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {half the pull-up} 40 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 40 0 1 {name=l17 lab=dnb}
C {lab_pin.sym} -20 70 0 0 {name=l18 lab=DN}
C {lab_pin.sym} 20 100 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 70 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -30 0 0 {name=MP3 L=0.5 W="'max(0.42,0.3*S)'" model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {weak, long L: closes the leg late} 340 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -60 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 280 -30 0 0 {name=l22 lab=dnb}
C {lab_pin.sym} 320 0 0 1 {name=l23 lab=gn}
C {lab_pin.sym} 320 -30 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 70 0 0 {name=MN3 L=0.15 W="'max(0.42,1*S)'" model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {strong: opens the leg in 30 ps} 340 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 40 0 1 {name=l25 lab=gn}
C {lab_pin.sym} 280 70 0 0 {name=l26 lab=dnb}
C {lab_pin.sym} 320 100 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 320 70 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 70 0 0 {name=MNL L="'0.15*max(1,0.35/S)'" W="'max(0.42,1.2*S)'" model=nfet_01v8_lvt nf="'max(1,int(S))'" mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {1.2 kOhm at S = 1 passing 0.55 V} 640 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 40 0 1 {name=l29 lab=BP}
C {lab_pin.sym} 580 70 0 0 {name=l30 lab=gn}
C {lab_pin.sym} 620 100 0 1 {name=l31 lab=VREFN}
C {lab_pin.sym} 620 70 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 270 0 0 {name=MP4 L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {NOR pull-up, park is not timed} 40 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 240 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 270 0 0 {name=l34 lab=UP}
C {lab_pin.sym} 20 300 0 1 {name=l35 lab=nx}
C {lab_pin.sym} 20 270 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 370 0 0 {name=MP5 L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {NOR pull-up} 40 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 340 0 1 {name=l37 lab=nx}
C {lab_pin.sym} -20 370 0 0 {name=l38 lab=DN}
C {lab_pin.sym} 20 400 0 1 {name=l39 lab=gc}
C {lab_pin.sym} 20 370 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 270 0 0 {name=MN4 L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {NOR pull-down} 340 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 240 0 1 {name=l41 lab=gc}
C {lab_pin.sym} 280 270 0 0 {name=l42 lab=UP}
C {lab_pin.sym} 320 300 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 320 270 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 370 0 0 {name=MN5 L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {NOR pull-down} 340 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 340 0 1 {name=l45 lab=gc}
C {lab_pin.sym} 280 370 0 0 {name=l46 lab=DN}
C {lab_pin.sym} 320 400 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 320 370 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 270 0 0 {name=MP6 L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {complement for the park PMOS} 640 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 240 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 580 270 0 0 {name=l50 lab=gc}
C {lab_pin.sym} 620 300 0 1 {name=l51 lab=gcb}
C {lab_pin.sym} 620 270 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 370 0 0 {name=MN6 L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {minimum} 640 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 340 0 1 {name=l53 lab=gcb}
C {lab_pin.sym} 580 370 0 0 {name=l54 lab=gc}
C {lab_pin.sym} 620 400 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 620 370 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 270 0 0 {name=MNC L=0.35 W="'max(0.42,1*S)'" model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {lvt at L = 0.35: near threshold at ss, -40 C} 940 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 240 0 1 {name=l57 lab=BP}
C {lab_pin.sym} 880 270 0 0 {name=l58 lab=gc}
C {lab_pin.sym} 920 300 0 1 {name=l59 lab=VCM}
C {lab_pin.sym} 920 270 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 370 0 0 {name=MPC L=0.35 W="'max(0.42,1*S)'" model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {lvt at L = 0.35, pairs with MNC} 940 330 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 340 0 1 {name=l61 lab=VCM}
C {lab_pin.sym} 880 370 0 0 {name=l62 lab=gcb}
C {lab_pin.sym} 920 400 0 1 {name=l63 lab=BP}
C {lab_pin.sym} 920 370 0 1 {name=l64 lab=VDD}
C {capa.sym} 1200 300 0 0 {name=CW1 m=1 value="'(1+1*S)*1f'"}
T {wire estimate} 1240 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 270 0 1 {name=l65 lab=BP}
C {lab_pin.sym} 1200 330 0 1 {name=l66 lab=VSS}
C {capa.sym} 1400 300 0 0 {name=CWU m=1 value=10f}
T {half of a 200 um plate line} 1440 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 270 0 1 {name=l70 lab=UP}
C {lab_pin.sym} 1400 330 0 1 {name=l71 lab=VSS}
C {capa.sym} 1600 300 0 0 {name=CWD m=1 value=10f}
T {half of a 200 um plate line} 1640 260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 270 0 1 {name=l72 lab=DN}
C {lab_pin.sym} 1600 330 0 1 {name=l73 lab=VSS}
