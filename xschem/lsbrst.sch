v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RESET SWITCHES} 0 -420 0 0 0.4 0.4 {}
T {BLEED TO VCM} 700 -420 0 0 0.4 0.4 {}
T {Each bleed is two PMOS at zero gate drive with gate and well on the middle node. The current saturates near
0.1 nA at ff and 85 C, which holds LSBN against 40 pA of leakage but takes well under 0.01 LSB from one clock period.} 700 -120 0 0 0.25 0.25 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=LSBN_P}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=LSBN_N}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=VCM}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=RST}
C {iopin.sym} -300 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MN1 L=0.35 W=2 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {lvt at 0.35 um; 4 pF to VCM in 30 ns at ss} 40 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=LSBN_P}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VCM}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -350 0 0 {name=MP1 L=0.35 W=2 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {as MN1} 40 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -380 0 1 {name=l5 lab=VCM}
C {lab_pin.sym} -20 -350 0 0 {name=l6 lab=rst_b}
C {lab_pin.sym} 20 -320 0 1 {name=l7 lab=LSBN_P}
C {lab_pin.sym} 20 -350 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=MN2 L=0.35 W=2 model=nfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {as MN1} 340 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=LSBN_N}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=RST}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=VCM}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -350 0 0 {name=MP2 L=0.35 W=2 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {as MN1} 340 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -380 0 1 {name=l13 lab=VCM}
C {lab_pin.sym} 280 -350 0 0 {name=l14 lab=rst_b}
C {lab_pin.sym} 320 -320 0 1 {name=l15 lab=LSBN_N}
C {lab_pin.sym} 320 -350 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -50 0 0 {name=MP3 L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {small, reset is slow} 40 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -80 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 -50 0 0 {name=l18 lab=RST}
C {lab_pin.sym} 20 -20 0 1 {name=l19 lab=rst_b}
C {lab_pin.sym} 20 -50 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN3 L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {minimum} 40 60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l21 lab=rst_b}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=RST}
C {lab_pin.sym} 20 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -350 0 0 {name=MP4 L=4 W=0.42 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {long L sets the saturated bleed current} 740 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -380 0 1 {name=l25 lab=LSBN_P}
C {lab_pin.sym} 680 -350 0 0 {name=l26 lab=bleed_p}
C {lab_pin.sym} 720 -320 0 1 {name=l27 lab=bleed_p}
C {lab_pin.sym} 720 -350 0 1 {name=l28 lab=bleed_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=MP5 L=4 W=0.42 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {as MP4} 740 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -230 0 1 {name=l29 lab=VCM}
C {lab_pin.sym} 680 -200 0 0 {name=l30 lab=bleed_p}
C {lab_pin.sym} 720 -170 0 1 {name=l31 lab=bleed_p}
C {lab_pin.sym} 720 -200 0 1 {name=l32 lab=bleed_p}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -350 0 0 {name=MP6 L=4 W=0.42 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {as MP4} 1040 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -380 0 1 {name=l33 lab=LSBN_N}
C {lab_pin.sym} 980 -350 0 0 {name=l34 lab=bleed_n}
C {lab_pin.sym} 1020 -320 0 1 {name=l35 lab=bleed_n}
C {lab_pin.sym} 1020 -350 0 1 {name=l36 lab=bleed_n}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=MP7 L=4 W=0.42 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
T {as MP4} 1040 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -230 0 1 {name=l37 lab=VCM}
C {lab_pin.sym} 980 -200 0 0 {name=l38 lab=bleed_n}
C {lab_pin.sym} 1020 -170 0 1 {name=l39 lab=bleed_n}
C {lab_pin.sym} 1020 -200 0 1 {name=l40 lab=bleed_n}
